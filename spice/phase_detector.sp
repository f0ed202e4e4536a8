* phase_detector: limiters, detector gates, charge pump, replica buffer and C_F

.subckt phase_detector BBIP BBIN BBQP BBQN ip vcp pump preset en vref ibp_limi ibp_limq ibp_limqb
+ ibp_limd ibn_pump ibn_rep ibn_pre ibn_start VDDA VSS

* limiters, I, Q and inverted Q
xlimi BBIP BBIN ip_limited en ibp_limi VDDA VSS limiter
xlimq BBQP BBQN qp en ibp_limq VDDA VSS limiter
xlimqb BBQN BBQP qn en ibp_limqb VDDA VSS limiter

* input stage alone on the I pair, swapped so that every pin sees one inp and one inn
xlimd BBIN BBIP en ibp_limd VDDA VSS limiter_dummy

* The port ip carries the gates' buffered copy of Ip, so that the route to the sequencer
* and its flop load the I limiter no more than qp and qn, whose gates carry dummy buffers.
xgates ip_limited qp qn pump up upb dn dnb ip VDDA VSS detector_gates
xpump up upb dn dnb vcp vrep preset vpre en ibn_pump ibn_start VDDA VSS charge_pump

* replica buffer holds the steering node at vcp
xrep vcp vrep vrep ibn_rep VDDA VSS buffer_amp

* precharge follower, so that the empty C_F is not charged from vref itself; 5 kOhm
* isolates it from C_F behind the preset switch (40 deg of phase margin without)
xpre vref vfollow vfollow ibn_pre VDDA VSS buffer_amp
xrisolate vpre vfollow VSS sky130_fd_pr__res_high_po W=1 L=15

* C_F, 6 pF
xcf vcp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=25 MF=4 m=4

* Estimated wire loads stay only on nets that reach undrawn parts (C_F, the loop buffer's
* level, the isolating resistor); the drawn cells carry their own extracted wiring.
cw_vcp vcp VSS 20f
cw_vpre vpre VSS 10f
.ends
