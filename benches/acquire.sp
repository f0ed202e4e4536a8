* acquire: whole macro and sequencer from a +8 degree LO error, loop capacitor at 0 V
* The I and Q mixers share the RF node, so the error at baseband is about 1.34 times larger.
.param lo_err=8 test=0 tstop=3.5u
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/lo_path.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp
.include $ROOT/spice/sequencer_io.sp
.include $ROOT/spice/pigment_lock.sp
.include $ROOT/benches/macro_stimulus.sp

* first power-up: every loop node discharged
.ic v(xdut.vcp)=0 v(xdut.vci)=0 v(xdut.vcq)=0 v(xdut.xcore.xlowpass_i.mid)=0 v(xdut.xcore.xlowpass_q.mid)=0

.option num_threads=1 klu
.include $ROOT/benches/numerics.sp
.tran 20p {tstop} 0 50p

.control
set num_threads=1
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.pump) v(xdut.vcp) i(vdda) v(clk) v(xdut.ip) v(xdut.en)
run
meas tran t_cal WHEN v(xdut.pump)=0.9 RISE=1
let bb_i = v(bbip) - v(bbin)
let bb_q = v(bbqp) - v(bbqn)
wrdata acquire_bb.txt bb_i bb_q

* clock, Ip and en to the end of WARMUP, for the tone check's edge count
let sel = time le 0.76u
let n_end = mean(sel) * length(sel) - 1
let t_w = time[0, n_end]
let clk_w = v(clk)[0, n_end]
let ip_w = v(xdut.ip)[0, n_end]
let en_w = v(xdut.en)[0, n_end]
setscale t_w
wrdata tone_check.txt clk_w ip_w en_w
let t_cal_us = t_cal * 1e6
echo "t_cal_us = $&t_cal_us"
.endc
.end
