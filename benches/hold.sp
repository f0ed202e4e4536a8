pigment-lock hold pair: hold step, HOLD and 100 us after power-down, LO stopped
.option num_threads=1 method=gear
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/loop_core.sp

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* Track closes at 300 ns as at the start of CAL, because the boost capacitors of the track
* switches charge only while track is low. It opens at 4 us, en stays high for the four
* clocks of HOLD (125 ns at 32 MHz) and then falls. test_en is high only in the readout case.
.param t_close=300n t_open=4u t_down=4.125u
.param trim_v=0.09
Vtrack_in track_in 0 pwl(0 0 {t_close} 0 {t_close+1n} {vddd} {t_open} {vddd} {t_open+1n} 0)
Xtrack track_in 0 0 VDDD VDDD track sky130_fd_sc_hd__buf_2
Ven_in en_in 0 pulse({vddd} 0 {t_down} 1n 1n 1 2)
Xen en_in 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_2
Xtest VDDD 0 0 VDDD VDDD test_high sky130_fd_sc_hd__buf_2

* one loop core with its bias, C_F driven to vref - offset, delay-line gates and pad
.subckt hold_case en test_en track vci vcq vref atest VDDA offset=0.09
Xbias en test_en vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq ibp_limqb ibp_limd ibn_pre ibn_start VDDA 0 bias
XMrep ibn_rep ibn_rep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XMpump ibn_pump ibn_pump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XMplimi ibp_limi ibp_limi VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMplimq ibp_limq ibp_limq VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMplimqb ibp_limqb ibp_limqb VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5
XMplimd ibp_limd ibp_limd VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5
Bpump pump 0 V=v(vref)-offset
Rpump pump vcp 20k
Ccf vcp 0 6p
Xcore vcp vref vq vi vci vcq atest track ibn_loop ibn_inv ibn_read VDDA 0 loop_core
XMdli1 0 vci 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XMdli2 0 vci 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XMdlq1 0 vcq 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XMdlq2 0 vcq 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
Catest atest 0 10p
.ends

* +8 deg trims (vci above vref), -8 deg trims, and +8 deg read through ATEST
Xplus en 0 track vci_p vcq_p vref_p atest_p VDDA hold_case offset={trim_v}
Xminus en 0 track vci_m vcq_m vref_m atest_m VDDA hold_case offset={-trim_v}
Xread en test_high track vci_r vcq_r vref_r atest_r VDDA hold_case offset={trim_v}

.save v(track) v(vci_p) v(vcq_p) v(vci_m) v(vcq_m) v(vci_r) v(vcq_r) v(vref_r) v(atest_r)

.control
set num_threads=1
tran 10n 104.125u 0 50n

* tracked just before track falls, held at the end of HOLD, and 100 us after power-down
meas tran i_plus_track find v(vci_p) at=3.995u
meas tran q_plus_track find v(vcq_p) at=3.995u
meas tran i_minus_track find v(vci_m) at=3.995u
meas tran q_minus_track find v(vcq_m) at=3.995u
meas tran i_plus_hold find v(vci_p) at=4.124u
meas tran q_plus_hold find v(vcq_p) at=4.124u
meas tran i_minus_hold find v(vci_m) at=4.124u
meas tran q_minus_hold find v(vcq_m) at=4.124u
meas tran i_plus_end find v(vci_p) at=104.125u
meas tran q_plus_end find v(vcq_p) at=104.125u
meas tran i_minus_end find v(vci_m) at=104.125u
meas tran q_minus_end find v(vcq_m) at=104.125u

echo "i_plus_track_v = $&i_plus_track"
echo "q_plus_track_v = $&q_plus_track"
echo "i_minus_track_v = $&i_minus_track"
echo "q_minus_track_v = $&q_minus_track"
echo "i_plus_hold_v = $&i_plus_hold"
echo "q_plus_hold_v = $&q_plus_hold"
echo "i_minus_hold_v = $&i_minus_hold"
echo "q_minus_hold_v = $&q_minus_hold"
echo "i_plus_end_v = $&i_plus_end"
echo "q_plus_end_v = $&q_plus_end"
echo "i_minus_end_v = $&i_minus_end"
echo "q_minus_end_v = $&q_minus_end"

* hold step and droop, +8 degree case
let step_i = 1000 * (i_plus_hold - i_plus_track)
let step_q = 1000 * (q_plus_hold - q_plus_track)
let droop_i = 1000 * (i_plus_end - i_plus_hold)
let droop_q = 1000 * (q_plus_end - q_plus_hold)
echo "step_i_mv = $&step_i"
echo "step_q_mv = $&step_q"
echo "droop_i_mv = $&droop_i"
echo "droop_q_mv = $&droop_q"

* ATEST against vref + vci - vcq at the end of the hold
meas tran atest_end find v(atest_r) at=104.125u
meas tran vref_end find v(vref_r) at=104.125u
meas tran i_read_end find v(vci_r) at=104.125u
meas tran q_read_end find v(vcq_r) at=104.125u
let atest_error = 1000 * (atest_end - vref_end - i_read_end + q_read_end)
echo "atest_error_mv = $&atest_error"
.endc
.end
