* core_ac: small-signal response of the loop core from vcp to vci and vcq, from a step
.param vcp=1.05 test=0 dv=5m tstep=3u ripple=41.7m
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp
.option num_threads=1 method=gear

* An .ac run cannot hold the bootstrapped track switches at their operating point, because
* the boost capacitors only charge while track is low. Two identical copies of the core_dc
* bench therefore run side by side and only one gets the step on vcp, so that the slow
* settling of the hold capacitors after track closes cancels in the difference.
.subckt core_bench vcp BBIP BBIN BBQP BBQN vq vi vci vcq VDDA VDDD
Ven en_s 0 {vdd}
Vtrack track_s 0 pulse(0 {vdd} 300n 200p 200p 100u 200u)
Vtest test_s 0 {test*vddd}
Xbuf_en en_s 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_4
Xbuf_track track_s 0 0 VDDD VDDD track sky130_fd_sc_hd__buf_2
Xbuf_test test_s 0 0 VDDD VDDD test_en sky130_fd_sc_hd__buf_4
Xbuf_pump 0 0 0 VDDD VDDD pump sky130_fd_sc_hd__buf_2
Xbuf_preset 0 0 0 VDDD VDDD preset sky130_fd_sc_hd__buf_4

Xbias en test_en vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq ibp_limqb
+ ibp_limd ibn_pre ibn_start VDDA 0 bias
Xdetector BBIP BBIN BBQP BBQN ip vcp pump preset en vref ibp_limi ibp_limq ibp_limqb ibp_limd
+ ibn_pump ibn_rep ibn_pre ibn_start VDDA 0 phase_detector
Xcore vcp vref vq vi vci vcq atest track ibn_loop ibn_inv ibn_read VDDA 0 loop_core
Xlevel vcp en cf_low VDDA 0 level_detect

* sequencer's load on ip, the route between the blocks as in pigment_lock and the
* D pin of its first synchronizer flop (sky130_fd_sc_hd__dfrtp_1, tt liberty)
Cw_ip ip 0 23f
Cflop_ip ip 0 1.98f

* delay-line gates with the LO stopped low, where their channel capacitance is largest
Xdli1 0 vci 0 delay_line
Xdli2 0 vci 0 delay_line
Xdli3 0 vci 0 delay_line
Xdli4 0 vci 0 delay_line
Xdli5 0 vci 0 delay_line
Xdli6 0 vci 0 delay_line
Xdlq1 0 vcq 0 delay_line
Xdlq2 0 vcq 0 delay_line
Xdlq3 0 vcq 0 delay_line
Xdlq4 0 vcq 0 delay_line
Xdlq5 0 vcq 0 delay_line
Xdlq6 0 vcq 0 delay_line
Catest atest 0 10p
.ends core_bench

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* baseband tone, so that the detector's retiming flop is clocked as in CAL
Vbbip sip 0 sin(0.3 0.15 10meg 0 0 0)
Vbbin sin 0 sin(0.3 -0.15 10meg 0 0 0)
Vbbqp sqp 0 sin(0.3 0.15 10meg 0 0 90)
Vbbqn sqn 0 sin(0.3 -0.15 10meg 0 0 90)
Rbbip_s sip ip_s 200
Rbbin_s sin in_s 200
Rbbqp_s sqp qp_s 200
Rbbqn_s sqn qn_s 200
Rbbip_r sip ip_r 200
Rbbin_r sin in_r 200
Rbbqp_r sqp qp_r 200
Rbbqn_r sqn qn_r 200
XCbbip_s ip_s 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin_s in_s 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp_s qp_s 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn_s qn_s 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbip_r ip_r 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin_r in_r 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp_r qp_r 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn_r qn_r 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* vcp forced in both copies, with a step of dv and a 1 ns edge in one of them, and 5 us
* later the pump's ripple at lock (UP then DN for a quarter cycle each, I T / 4 C_F). Its
* mean is taken off as it starts, so that the ripple brings no step of its own.
Vstep vcp_x 0 pwl(0 {vcp} {tstep} {vcp} {tstep+1n} {vcp+dv})
Vripple vcp_y vcp_x pulse(0 {ripple} {tstep+5u} 25n 25n 1p 100n)
Vcentre vcp_s vcp_y pwl(0 0 {tstep+5u} 0 {tstep+5u+100n} {-ripple/4})
Vrest vcp_r 0 {vcp}

Xstep vcp_s ip_s in_s qp_s qn_s vq_s vi_s vci_s vcq_s VDDA VDDD core_bench
Xrest vcp_r ip_r in_r qp_r qn_r vq_r vi_r vci_r vcq_r VDDA VDDD core_bench

.save v(vcp_s) v(vcp_r) v(vq_s) v(vq_r) v(vi_s) v(vi_r) v(vci_s) v(vci_r) v(vcq_s) v(vcq_r)

.control
set num_threads=1
tran 0.5n 9u 0 1n

* operating point just before the step
meas tran vcq_op FIND v(vcq_r) AT=2.9u
meas tran vci_op FIND v(vci_r) AT=2.9u
meas tran vq_op FIND v(vq_r) AT=2.9u
meas tran vi_op FIND v(vi_r) AT=2.9u

* step responses on a uniform grid, time from the step
linearize v(vcp_s) v(vcp_r) v(vq_s) v(vq_r) v(vi_s) v(vi_r) v(vci_s) v(vci_r) v(vcq_s) v(vcq_r)
let t = time - 3u
let after = (t ge 0) * (t lt 5u)
let span = time[length(time) - 1]
let last = 15998
let x = v(vcp_s) - v(vcp_r)
let yq = v(vcq_s) - v(vcq_r)
let yi = v(vci_s) - v(vci_r)
let yqa = v(vq_s) - v(vq_r)
let yia = v(vi_s) - v(vi_r)
let x = x - x[5998]
let yq = yq - yq[5998]
let yi = yi - yi[5998]
let yqa = yqa - yqa[5998]
let yia = yia - yia[5998]
let x1 = x[last]
let yq1 = yq[last]
let yi1 = yi[last]
let yqa1 = yqa[last]
let yia1 = yia[last]
let gain_q = yq1 / x1
let gain_i = yi1 / x1
let gain_vq = yqa1 / x1
let gain_vi = yia1 / x1
print gain_q gain_i gain_vq gain_vi

* Fourier transform of each derivative: Y(w) = y1 + j w * integral of (y - y1) exp(-j w t) after the step
foreach tag 10k 30k 100k 200k 300k 1meg 3meg 10meg
  let f = $tag
  let w = 2*pi*f
  let c = cos(w*t) * after * span
  let s = sin(w*t) * after * span
  let xs = x1 + w*mean((x - x1)*s) + j(w*mean((x - x1)*c))
  let hq = (yq1 + w*mean((yq - yq1)*s) + j(w*mean((yq - yq1)*c))) / xs / gain_q
  let hi = (yi1 + w*mean((yi - yi1)*s) + j(w*mean((yi - yi1)*c))) / xs / gain_i
  let hvi = (yia1 + w*mean((yia - yia1)*s) + j(w*mean((yia - yia1)*c))) / xs / gain_vi
  let hq_db = db(hq)
  let hq_deg = ph(hq)*180/pi
  let hi_db = db(hi)
  let hi_deg = ph(hi)*180/pi
  let amp_deg = ph(hvi)*180/pi
  echo "f = $tag"
  print hq_db hq_deg hi_db hi_deg amp_deg
end

* slowest pole from the tail of the vcq step, 1.5 to 3 us after the step (0.5 ns grid)
let r1 = abs(yq1 - yq[6000 + 3000])
let r2 = abs(yq1 - yq[6000 + 6000])
let tail_pole_khz = ln(r1 / r2) / (2*pi*1.5u) / 1e3
print tail_pole_khz

* ripple at the hold nodes, peak to peak over the last cycle; what is left of the ripple's
* start adds about 0.01 to 0.03 mV there
let rq = yq[17800,17999]
let ri = yi[17800,17999]
let rd = (rq - ri) / 2
let ripple_vcq_mv = (vecmax(rq) - vecmin(rq)) * 1e3
let ripple_vci_mv = (vecmax(ri) - vecmin(ri)) * 1e3
let ripple_lines_mv = (vecmax(rd) - vecmin(rd)) * 1e3
print ripple_vcq_mv ripple_vci_mv ripple_lines_mv

wrdata core_ac_step.txt x yq yi
.endc
.end
