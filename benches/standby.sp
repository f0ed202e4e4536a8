pigment-lock loop blocks powered down, supply current from VDDA
.option num_threads=1 method=gear
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* every control held low by its standard-cell buffer, as the sequencer leaves them in OFF
Xen 0 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_4
Xtest 0 0 0 VDDD VDDD test_en sky130_fd_sc_hd__buf_4
Xtrack 0 0 0 VDDD VDDD track sky130_fd_sc_hd__buf_2
Xpump 0 0 0 VDDD VDDD pump sky130_fd_sc_hd__buf_2
Xpreset 0 0 0 VDDD VDDD preset sky130_fd_sc_hd__buf_4

* idle mixer outputs at the RF common mode, through the mixer resistance, with the next stage
Vbb bb 0 0.3
Rbbip bb BBIP 200
Rbbin bb BBIN 200
Rbbqp bb BBQP 200
Rbbqn bb BBQN 200
XCbbip BBIP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin BBIN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp BBQP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn BBQN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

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

* delay-line gates on the held nodes, with the LO stopped low; tester load on ATEST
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

* C_F and the held nodes start at a trim. The amplifier outputs drift for about a
* millisecond after power-down as leakage recharges them, so the current is read at the end.
.ic v(vcp)=1.0 v(vci)=1.1 v(vcq)=1.0

.save i(Vdda)

.control
set num_threads=1
tran 100n 2m 0 2u
meas tran supply avg i(Vdda) from=1.5m to=2m
let current_na = -1e9 * supply
echo "supply_current_na = $&current_na"
.endc
.end
