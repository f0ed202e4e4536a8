* detector_gates: UP minus DN pulse width at zero phase error
.option method=gear reltol=1e-4

.param fbb=10meg tper={1/fbb} tedge=100p t0=30n
.csparam supply={vdd}

vdd VDDA 0 {vdd}
vss VSS 0 0
vmid mid VSS {vdd/2}
ven en VSS {vdd}

* limiter output stages (o2 onwards), en high
.subckt limiter_out o2 out en VDDA VSS
xmn1 o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 o3 o2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a o4 o3 x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b x en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2a o4 o3 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2b o4 en VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn3 out o4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 out o4 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* The stages invert, so each o2 is low while its output is high. Ip rises at t0,
* Qp 90 degrees later and Qn 90 degrees earlier, so UP and DN are ideally 25 ns each.
vi o2i VSS pulse({vdd} 0 {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vq o2q VSS pulse({vdd} 0 {t0+tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vqb o2qb VSS pulse({vdd} 0 {t0-tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xli o2i ip en VDDA VSS limiter_out
xlq o2q qp en VDDA VSS limiter_out
xlqb o2qb qn en VDDA VSS limiter_out

* routes from the limiters, as estimated in phase_detector
cw_ip ip VSS 10f
cw_qp qp VSS 10f
cw_qn qn VSS 10f

* pump enabled well before the first Ip falling edge
vpump pump VSS pwl(0 0 10n 0 10.1n {vdd})

xdut ip qp qn pump up upb dn dnb tone VDDA VSS detector_gates

* charge pump switch gates (XMSU1, XMSU2, XMSD1, XMSD2), channels at vcp
xmsu1 mid upb mid VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu2 mid up mid VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd1 mid dn mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd2 mid dnb mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* routes to the pump, as estimated in phase_detector
cw_up up VSS 5f
cw_upb upb VSS 5f
cw_dn dn VSS 5f
cw_dnb dnb VSS 5f

* tone: route to the sequencer and its synchronizer's D pin
cw_tone tone VSS 23f
cflop_tone tone VSS 1.98f

.control
set num_threads=1
save v(ip) v(qp) v(qn) v(up) v(dn) v(upb) v(dnb)
tran 1p 640n 0 5p

* five UP and DN pairs once pr is up (Ip falls at 80 ns)
let vh = supply / 2
let n = 5
let wup = 0
let wdn = 0
let wupb = 0
let wdnb = 0
let k = 1
while k <= n
  meas tran up_high trig v(up) val=$&vh rise=$&k td=120n targ v(up) val=$&vh fall=$&k td=120n
  meas tran dn_high trig v(dn) val=$&vh rise=$&k td=120n targ v(dn) val=$&vh fall=$&k td=120n
  meas tran upb_low trig v(upb) val=$&vh fall=$&k td=120n targ v(upb) val=$&vh rise=$&k td=120n
  meas tran dnb_low trig v(dnb) val=$&vh fall=$&k td=120n targ v(dnb) val=$&vh rise=$&k td=120n
  let wup = wup + up_high
  let wdn = wdn + dn_high
  let wupb = wupb + upb_low
  let wdnb = wdnb + dnb_low
  let k = k + 1
end
let wup = wup / n
let wdn = wdn / n
let wupb = wupb / n
let wdnb = wdnb / n

* limiter edges at the gates' inputs
let v10 = supply * 0.1
let v90 = supply * 0.9
meas tran ip_rise trig v(ip) val=$&v10 rise=2 targ v(ip) val=$&v90 rise=2
meas tran ip_fall trig v(ip) val=$&v90 fall=2 targ v(ip) val=$&v10 fall=2

let skew = (wup - wdn) * 1e12
let skewb = (wupb - wdnb) * 1e12
let skewv = (wupb - wdn) * 1e12
let skews = (wup - wdnb) * 1e12
let up_ns = wup * 1e9
let dn_ns = wdn * 1e9
let ipr = ip_rise * 1e12
let ipf = ip_fall * 1e12
echo "up_width_ns = $&up_ns"
echo "dn_width_ns = $&dn_ns"
echo "skew_ps = $&skew"
echo "complement_skew_ps = $&skewb"
echo "vcp_switch_skew_ps = $&skewv"
echo "steering_skew_ps = $&skews"
echo "ip_rise_ps = $&ipr"
echo "ip_fall_ps = $&ipf"
.endc
.end
