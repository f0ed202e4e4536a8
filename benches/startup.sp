pigment-lock loop blocks, settling after the enable edge
.option num_threads=1 method=gear
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* first calibration after power-up, sequencer outputs at 32 MHz: en rises at t = 0, the
* precharge is decided at WARMUP count 3 and preset rises four clocks after en, together
* with track; preset falls when CAL begins, 16 clocks after en, and track stays closed
.param clock=31.25n
Venable enable_in 0 pulse(0 {vddd} 0 100p 100p 10u 20u)
Xenable enable_in 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_4
Vpreset preset_in 0 pulse(0 {vddd} {4*clock} 100p 100p {12*clock} 20u)
Xpreset preset_in 0 0 VDDD VDDD preset sky130_fd_sc_hd__buf_4
Vtrack track_in 0 pulse(0 {vddd} {4*clock} 100p 100p 10u 20u)
Xtrack track_in 0 0 VDDD VDDD track sky130_fd_sc_hd__buf_2
Xtest 0 0 0 VDDD VDDD test_en sky130_fd_sc_hd__buf_4

* pump held low: with the baseband sources still, a running pump would only ramp C_F
Xpump 0 0 0 VDDD VDDD pump sky130_fd_sc_hd__buf_2

* mixer outputs at the RF common mode with a small difference, so the limiters sit still
Vbbp bbp 0 0.31
Vbbn bbn 0 0.29
Rbbip bbp BBIP 200
Rbbin bbn BBIN 200
Rbbqp bbp BBQP 200
Rbbqn bbn BBQN 200
XCbbip BBIP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin BBIN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp BBQP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn BBQN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* bias, its current into each consumer read by a 0 V source
Xbias en test_en vref b_rep b_loop b_inv ibn_read b_pump b_limi b_limq b_limqb b_limd ibn_pre ibn_start VDDA 0 bias
Vrep b_rep ibn_rep 0
Vloop b_loop ibn_loop 0
Vinv b_inv ibn_inv 0
Vpump b_pump ibn_pump 0
Vlimi ibp_limi b_limi 0
Vlimq ibp_limq b_limq 0
Vlimqb ibp_limqb b_limqb 0
Vlimd ibp_limd b_limd 0

Xdetector BBIP BBIN BBQP BBQN ip vcp pump preset en vref ibp_limi ibp_limq ibp_limqb ibp_limd
+ ibn_pump ibn_rep ibn_pre ibn_start VDDA 0 phase_detector
Xcore vcp vref vq vi vci vcq atest track ibn_loop ibn_inv ibn_read VDDA 0 loop_core
Xlevel vcp en cf_low VDDA 0 level_detect

* sequencer's load on ip, the route between the blocks as in pigment_lock and the
* D pin of its first synchronizer flop (sky130_fd_sc_hd__dfrtp_1, tt liberty)
Cw_ip ip 0 23f
Cflop_ip ip 0 1.98f

* delay-line gates with the LO stopped low, tester load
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

* first power-up: the loop capacitor, the lowpass ladders and the hold capacitors are empty
.ic v(vcp)=0 v(xcore.li)=0 v(xcore.lq)=0 v(xcore.xlowpass_i.mid)=0 v(xcore.xlowpass_q.mid)=0
+ v(vci)=0 v(vcq)=0

.save v(en) v(vref) v(vcp) v(vq) v(vi) v(xdetector.xpump.gn) v(xdetector.xpump.pb) v(xdetector.xpump.pc) i(Vrep) i(Vloop) i(Vinv) i(Vpump) i(Vlimi) i(Vlimq) i(Vlimqb) i(Vlimd)

.control
set num_threads=1
set wr_singlescale
tran 1n 3u
wrdata startup.txt i(Vrep) i(Vloop) i(Vinv) i(Vpump) i(Vlimi) i(Vlimq) i(Vlimqb) i(Vlimd) v(vref) v(vcp) v(vq) v(vi) v(xdetector.xpump.gn) v(xdetector.xpump.pb) v(xdetector.xpump.pc)
* a pump gate 0.1 % off its final voltage is about 1 % off in current
shell python3 $ROOT/measure/settling.py startup.txt ibn_rep ibn_loop ibn_inv ibn_pump ibp_limi ibp_limq ibp_limqb ibp_limd vref vcp vq vi pump_gn@0.001 pump_pb@0.001 pump_pc@0.001
.endc
.end
