* lo_detector: net pump charge of the detector driven by the LO path, as in the macro

.param vcp=1.05 vref=1.05 vcf=1.05 lo_err=8 test=0
.param lo_start={0.25/2.4e9}
.option num_threads=1 klu
.include $ROOT/benches/numerics.sp

.include $ROOT/spice/lo_path.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdda VDDA 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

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

* delay-line gates held at the trim under test
vvcq vcq 0 {vcp}
vvci vci 0 {2*vref-vcp}
vtest test_en 0 0

xdut loip loin loqp loqn rfp rfn bbip bbin bbqp bbqn vci vcq test_en vddd 0 lo_path

* next stage, 2 pF per pin
xcb_ip bbip 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcb_in bbin 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcb_qp bbqp 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcb_qn bbqn 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* sequencer outputs through the kit buffers that drive them in the macro; pump rises at
* 105 ns and the gates retime it on Ip
ven_in en_in 0 {vddd}
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vpump_in pump_in 0 pwl(0 0 105n 0 105.1n {vddd})
xbuf_pump pump_in 0 0 vddd vddd pump sky130_fd_sc_hd__buf_1
vpreset preset 0 0
vtrack track 0 0
vtest_en core_test_en 0 0

* the detector, bias and loop core of the macro; C_F is free and starts at vcf
xbias en core_test_en vref_n ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq
+ ibp_limqb ibp_limd ibn_pre ibn_start VDDA 0 bias
xdet bbip bbin bbqp bbqn ip vcf_n pump preset en vref_n ibp_limi ibp_limq ibp_limqb ibp_limd
+ ibn_pump ibn_rep ibn_pre ibn_start VDDA 0 phase_detector
xcore vcf_n vref_n vq vi core_vci core_vcq atest track ibn_loop ibn_inv ibn_read VDDA 0 loop_core
xlevel vcf_n en cf_low VDDA 0 level_detect
catest atest 0 10p

* wire loads as in the macro, and the first synchronizer flop's D pin on ip
cw_vcp vcf_n 0 10f
cw_ip ip 0 23f
cw_vref vref_n 0 20f
cw_en en 0 30f
cw_pump pump 0 10f
cflop_ip ip 0 1.98f

.ic v(vcf_n)={vcf}

.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(vcq) v(vddd) v(vcf_n) v(xdet.xgates.pr)
.save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) v(half)
* step is a fortieth of the LO period, the moving-average window of the phase
.tran 10.416667p 450n 0 5p

.control
set num_threads=1
run

* two whole pump cycles from the quiet half after the first retimed pump edge; C_F is read
* as its mean over 20 ns there, between pulse pairs
meas tran tpump when v(xdet.xgates.pr)=v(half) rise=1 td=100n
let t1 = tpump + 25n
let t2 = t1 + 200n
let t1a = t1 - 10n
let t1b = t1 + 10n
let t2a = t2 - 10n
let t2b = t2 + 10n
meas tran vcf_1 avg v(vcf_n) from=$&t1a to=$&t1b
meas tran vcf_2 avg v(vcf_n) from=$&t2a to=$&t2b
let cf_step_mv = (vcf_2 - vcf_1) * 1e3 / 2
echo "cf_step_mv = $&cf_step_mv"
echo "cf_start_v = $&vcf_1"

* baseband phase over the same two cycles
set bb_start = "$&t1"
.include $ROOT/benches/bb_phase.ctl
.endc

.end
