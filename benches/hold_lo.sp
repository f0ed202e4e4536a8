* hold_lo: drift of the held trims with the LO running through the delay lines

.param vci_hold=1.115 vcq_hold=0.985
.param lo_start={0.25/2.4e9} lo_err=0
.option num_threads=1
.include $ROOT/benches/numerics.sp
* Much tighter than the LO-path decks, because every LO edge leaves a small Newton error in
* the charge on the floating hold nodes and the errors add up from edge to edge. At the shared
* numerics the nodes drift by over 1 mV/us, and only this set reads the same rate at half the
* step (Hold with the LO running, numerics of the LO-running run).
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
.include $ROOT/spice/lo_path.sp

* supplies
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* LO phases, 50 ohm each
.include $ROOT/benches/lo_source.sp
Rloip loip_s loip 50
Rloin loin_s loin 50
Rloqp loqp_s loqp 50
Rloqn loqn_s loqn 50

* calibration tone, 10 MHz above the LO, antiphase, 50 ohm each
Vrfp rfp_s 0 sin(0.3 0.3 2.41g)
Vrfn rfn_s 0 sin(0.3 -0.3 2.41g)
Rrfp rfp_s rfp 50
Rrfn rfn_s rfn 50

* The hold pair is in hold from the start with its inputs at the held voltages, so its
* switches carry no leakage here. The LO-stopped hold run accounts for the leakage.
Vini ini 0 {vci_hold}
Vinq inq 0 {vcq_hold}
Xhold ini inq vci vcq 0 VDDA 0 hold_pair
Cwire_vci vci 0 40f
Cwire_vcq vcq 0 40f
.ic v(vci)={vci_hold} v(vcq)={vcq_hold}

Xdut loip loin loqp loqn rfp rfn bbip bbin bbqp bbqn vci vcq 0 VDDD 0 lo_path

* next stage, 2 pF plus two limiter-sized inputs per pin
XCbip bbip 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
XCbin bbin 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
XCbqp bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
XCbqn bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
XClip1 bbip 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClip2 bbip 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClin1 bbin 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClin2 bbin 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClqp1 bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClqp2 bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClqn1 bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XClqn2 bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

.save v(vci) v(vcq)
* step is a fortieth of the LO period
.tran 10.416667p 170n 0 2.5p

.control
set num_threads=1
run

* one-LO-period moving average, then a straight line through it after the LO start-up
linearize v(vci) v(vcq)
let per_lo = 1/2.4e9
let t_fit = 20n
let h = time[1] - time[0]
let nwin = floor(per_lo/h + 0.5)
let n = length(time)
let m = n - nwin
let idx = vector(n)
let t_ma = time[0, m - 1] + (nwin + 1) / 2 * h
let ka = floor((t_fit - t_ma[0]) / h)
let kb = floor((m - 1 + ka) / 2)
let tw = t_ma[ka, m - 1]
let tm = mean(tw)
let ta = t_ma[ka, kb]
let tam = mean(ta)
let tb = t_ma[kb, m - 1]
let tbm = mean(tb)
foreach node vci vcq
  let x = v($node) - v($node)[0]
  let s = avg(x) * (idx + 1)
  let ma = (s[nwin, n - 1] - s[0, n - 1 - nwin]) / nwin
  let yw = ma[ka, m - 1]
  let rate = mean((tw - tm) * (yw - mean(yw))) / mean((tw - tm) * (tw - tm))
  let ya = ma[ka, kb]
  let rate_a = mean((ta - tam) * (ya - mean(ya))) / mean((ta - tam) * (ta - tam))
  let yb = ma[kb, m - 1]
  let rate_b = mean((tb - tbm) * (yb - mean(yb))) / mean((tb - tbm) * (tb - tbm))
  let offset = 1e3 * mean(yw)
  echo "{$node}_lo_rate_uv_per_us = $&rate"
  echo "{$node}_lo_rate_first_uv_per_us = $&rate_a"
  echo "{$node}_lo_rate_second_uv_per_us = $&rate_b"
  echo "{$node}_lo_offset_mv = $&offset"
end
.endc
.end
