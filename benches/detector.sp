* detector: lock point and gain of the phase detector and charge pump
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/loop_core.sp
.option num_threads=1 method=gear reltol=1e-4

* Q leads I by 90 + err degrees, first at err_a and then at err_b
.param err_a=-2 err_b=2 err={err_a} cm=0.3 fbb=10meg

* Baseband amplitudes per side, half the differential peak that the LO path gives at the
* trim correcting 8 degrees of LO error (drive bench, schematic, 2026-12-22). The corner is
* told apart by its supply. The trim correcting -8 degrees gives the same within 0.4 %.
.param amp_i={vdd<1.7?0.1828:(vdd>1.9?0.1569:0.1597)}
.param amp_q={vdd<1.7?0.1831:(vdd>1.9?0.1569:0.1598)}

* C_F is precharged to vref through the macro's own follower until the pump starts, and then
* left free, so that it ripples as in the macro. Holding vcp with an ideal source moved the
* lock point by about +0.14 degree at tt, because the replica buffer then never has to
* follow C_F. The loop bench turns the precharge off and starts C_F at its lock level
* instead, since the lock point can move with that level.
.param precharge=1 cf_start=1.05
.csparam err_a={err_a}
.csparam err_b={err_b}

vdd VDDA 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}

* baseband from the mixers, 200 ohm and the 2 pF next stage per pin
vip sip VSS sin({cm} {amp_i} {fbb} 0 0 0)
vin sin VSS sin({cm} {-amp_i} {fbb} 0 0 0)
vqp sqp VSS sin({cm} {amp_q} {fbb} 0 0 {90+err})
vqn sqn VSS sin({cm} {-amp_q} {fbb} 0 0 {90+err})
rip sip BBIP 200
rin sin BBIN 200
rqp sqp BBQP 200
rqn sqn BBQN 200
xcip BBIP VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcin BBIN VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcqp BBQP VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
xcqn BBQN VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* sequencer
ven en VSS {vdd}
vpump pump VSS pwl(0 0 205n 0 206n {vdd})
vpre preset VSS pwl(0 {precharge*vdd} 190n {precharge*vdd} 190.1n 0)
vtest test_en VSS 0
vtrack track VSS 0

* C_F's start; with the precharge on, this only seeds the operating point
.ic v(vcp)={cf_start}

xbias en test_en vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq
+ ibp_limqb ibp_limd ibn_pre ibn_start VDDA VSS bias
xdut BBIP BBIN BBQP BBQN ip vcp pump preset en vref ibp_limi ibp_limq ibp_limqb ibp_limd
+ ibn_pump ibn_rep ibn_pre ibn_start VDDA VSS phase_detector
xcore vcp vref vq vi vci vcq atest track ibn_loop ibn_inv ibn_read VDDA VSS loop_core

* sequencer's load on ip, the route between the blocks as in pigment_lock and the
* D pin of its first synchronizer flop (sky130_fd_sc_hd__dfrtp_1, tt liberty)
Cw_ip ip VSS 23f
Cflop_ip ip VSS 1.98f

.control
set num_threads=1
save v(vcp) v(xdut.xgates.pr) v(half)

* two whole cycles, starting in the quiet half after the first retimed pump edge; C_F is read
* as its mean over 20 ns there, between pulse pairs
tran 0.2n 560n
meas tran tpump when v(xdut.xgates.pr)=v(half) rise=1 td=200n
let t1 = tpump + 25n
let t2 = t1 + 200n
set t1a = "$&t1"
let t1 = t1 + 20n
set t1b = "$&t1"
set t2a = "$&t2"
let t2 = t2 + 20n
set t2b = "$&t2"
meas tran vcf_a1 avg v(vcp) from=$t1a to=$t1b
meas tran vcf_a2 avg v(vcp) from=$t2a to=$t2b
let step_a = (vcf_a2 - vcf_a1) * 1e3 / 2
set step_a = "$&step_a"

alterparam err = $&err_b
reset
tran 0.2n 560n
meas tran vcf_b1 avg v(vcp) from=$t1a to=$t1b
meas tran vcf_b2 avg v(vcp) from=$t2a to=$t2b
let step_b = (vcf_b2 - vcf_b1) * 1e3 / 2

* steps of C_F per baseband cycle
let step_a = $step_a
let slope = (step_b - step_a) / (err_b - err_a)
echo "cf_step_a_mv = $&step_a"
echo "cf_step_b_mv = $&step_b"
echo "cf_step_mv_per_deg = $&slope"

* a positive slope means UP and DN are swapped, which drives the loop away from lock,
* so no lock point is printed and the row fails
if slope < 0
  let perr = err_a - step_a / slope
  echo "phase_error_deg = $&perr"
else
  echo "detector: C_F's step rises with phase error, the loop would run away"
end
.endc
.end
