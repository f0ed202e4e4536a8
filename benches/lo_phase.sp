* lo_phase: baseband I/Q phase error of the LO path for given control voltages

.param vcp=1.05 vref=1.05 test=0 lo_err=0
.param lo_start={0.25/2.4e9}
.option num_threads=1
.include $ROOT/benches/numerics.sp

.include $ROOT/spice/lo_path.sp

* supplies
vddd vddd 0 {vddd}

* LO phases, 50 ohm each
.include $ROOT/benches/lo_source.sp
rloip loip_s loip 50
rloin loin_s loin 50
rloqp loqp_s loqp 50
rloqn loqn_s loqn 50

* calibration tone, 10 MHz above the LO, antiphase, 50 ohm each
vrfp rfp_s 0 sin(0.3 0.3 2.41g)
vrfn rfn_s 0 sin(0.3 -0.3 2.41g)
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50

* control voltages and test enable
vvcq vcq 0 {vcp}
vvci vci 0 {2*vref-vcp}
vtest test_en 0 pulse(0 {test*vddd} 1n 200p 200p 1 2)

xdut loip loin loqp loqn rfp rfn bbip bbin bbqp bbqn vci vcq test_en vddd 0 lo_path

* next stage, 2 pF plus two limiter-sized inputs per pin
xcb_ip bbip 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xcb_in bbin 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xcb_qp bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xcb_qn bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xcl_ip1 bbip 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_ip2 bbip 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_in1 bbin 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_in2 bbin 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_qp1 bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_qp2 bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_qn1 bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcl_qn2 bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(vcq) v(vddd)
.save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn)
* step is a fortieth of the LO period, the moving-average window below
.tran 10.416667p 251n 0 2.5p

.control
set num_threads=1
run

set bb_start = 50n
.include $ROOT/benches/bb_phase.ctl
.endc

.end
