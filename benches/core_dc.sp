* core_dc: loop nodes with vcp forced, through the real loop buffer, inverting amplifier, lowpass and track switches
.param vcp=1.05 test=0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp
.option num_threads=1 method=gear

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* controls as in WARMUP and then CAL with the pump idle; the track switches' boost
* capacitors charge only while track is low
Ven en_s 0 {vdd}
Vtrack track_s 0 pulse(0 {vdd} 300n 200p 200p 10u 20u)
Vtest test_s 0 {test*vddd}
Xbuf_en en_s 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_4
Xbuf_track track_s 0 0 VDDD VDDD track sky130_fd_sc_hd__buf_2
Xbuf_test test_s 0 0 VDDD VDDD test_en sky130_fd_sc_hd__buf_4
Xbuf_pump 0 0 0 VDDD VDDD pump sky130_fd_sc_hd__buf_2
Xbuf_preset 0 0 0 VDDD VDDD preset sky130_fd_sc_hd__buf_4

* baseband tone from the mixers, so that the detector's retiming flop is clocked as in WARMUP
Vbbip sip 0 sin(0.3 0.15 10meg 0 0 0)
Vbbin sin 0 sin(0.3 -0.15 10meg 0 0 0)
Vbbqp sqp 0 sin(0.3 0.15 10meg 0 0 90)
Vbbqn sqn 0 sin(0.3 -0.15 10meg 0 0 90)
Rbbip sip BBIP 200
Rbbin sin BBIN 200
Rbbqp sqp BBQP 200
Rbbqn sqn BBQN 200
XCbbip BBIP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin BBIN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp BBQP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn BBQN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* loop capacitor node forced; the current into it is what the pump and its loads leak
Vforce vcp 0 {vcp}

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

.save v(vq) v(vi) v(vci) v(vcq) v(vref) v(atest) v(xcore.xlowpass_i.mid) v(xcore.xlowpass_q.mid) i(vforce)

.control
set num_threads=1
tran 5n 3u
meas tran vq_v AVG v(vq) FROM=2.5u TO=3u
meas tran vi_v AVG v(vi) FROM=2.5u TO=3u
meas tran vci_v AVG v(vci) FROM=2.5u TO=3u
meas tran vcq_v AVG v(vcq) FROM=2.5u TO=3u
meas tran vref_v AVG v(vref) FROM=2.5u TO=3u
meas tran atest_v AVG v(atest) FROM=2.5u TO=3u
meas tran li_v AVG v(xcore.xlowpass_i.mid) FROM=2.5u TO=3u
meas tran lq_v AVG v(xcore.xlowpass_q.mid) FROM=2.5u TO=3u
meas tran vcp_current AVG i(vforce) FROM=2.5u TO=3u
meas tran vci_start FIND v(vci) AT=2.5u
let vci_drift_uv = (vci_v - vci_start) * 1e6
print vci_drift_uv
.endc
.end
