* whole-macro testbench: sources through 50 ohm with real edges, next-stage loads

.param start_at=40n rf_amp=0.3

* The product needs the LO and the calibration tone running when START rises, so both start
* at START's edge, the latest moment that allows.
.param lo_start={start_at}

* supplies
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* LO phases
.include lo_source.sp
Rloip loip_s LOIP 50
Rloin loin_s LOIN 50
Rloqp loqp_s LOQP 50
Rloqn loqn_s LOQN 50

* calibration tone above the LO
Vrfp rfp_s 0 sin(0.3 {rf_amp} 2.41e9 {start_at} 0 0)
Vrfn rfn_s 0 sin(0.3 {rf_amp} 2.41e9 {start_at} 0 180)
Rrfp rfp_s RFP 50
Rrfn rfn_s RFN 50

* digital inputs
Vclk clk_s 0 pulse(0 {vddd} 5n 200p 200p {15.625n-200p} 31.25n)
Rclk clk_s CLK 50
Vrst rst_s 0 pwl(0 0 20n 0 20.2n {vddd})
Rrst rst_s RST_N 50
Vstart start_s 0 pwl(0 0 {start_at} 0 {start_at+0.2n} {vddd} 200n {vddd} 200.2n 0)
Rstart start_s START 50
Vtest test_s 0 {test*vddd}
Rtest test_s TEST 50

* next-stage loads
XCbbip BBIP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbin BBIN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqp BBQP 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XCbbqn BBQN 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
Catest ATEST 0 10p
Cdone DONE 0 20f
Cno_tone NO_TONE 0 20f

Xdut LOIP LOIN LOQP LOQN RFP RFN BBIP BBIN BBQP BBQN CLK RST_N START TEST DONE NO_TONE ATEST
+ VDDA VDDD 0 pigment_lock
