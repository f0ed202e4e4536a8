pigment-lock loop amplifiers, loop gain of every feedback amplifier in its own load
.option num_threads=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, calibration and test both enabled
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* bias and its consumers: limiters on idle baseband, the pump with its replica buffer
Xbias VDDD VDDD vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq ibp_limqb ibp_limd ibn_pre ibn_start VDDA 0 bias
Vbbp bbp 0 0.31
Vbbn bbn 0 0.29
Xlimi bbp bbn ip VDDD ibp_limi VDDA 0 limiter
Xlimq bbp bbn qp VDDD ibp_limq VDDA 0 limiter
Xlimqb bbn bbp qn VDDD ibp_limqb VDDA 0 limiter
Xlimd bbn bbp VDDD ibp_limd VDDA 0 limiter_dummy

* pump idle, both currents steered to the replica node, whose buffer loop is opened at inn
Xpump 0 VDDD 0 VDDD vcp vrep 0 vref VDDD ibn_pump ibn_start VDDA 0 charge_pump
Xreplica vcp replica_inn vrep ibn_rep VDDA 0 buffer_amp
Cwire_vrep vrep 0 20f

* precharge follower into a second C_F through a pump's closed preset switch, apart from the
* loop, since its opened loop would otherwise pass vref onto vcp at full gain
Xprecharge vref precharge_inn vfollow ibn_pre VDDA 0 buffer_amp
XRisolate vpre vfollow 0 sky130_fd_pr__res_high_po W=1 L=15
Xpump_precharge 0 VDDD 0 VDDD cf_precharge cf_precharge VDDD vpre VDDD 0 0 VDDA 0 charge_pump
Ccf_precharge cf_precharge 0 6p
Cwire_vpre vpre 0 10f

* pump output held at vref on C_F
Bcp cpx 0 V=v(vref)
Rcp cpx vcp 1meg
Ccf vcp 0 6p

* loop core drawn out cell by cell, so that the buffer loop can be opened at its inn pin
Xbuffer vcp buffer_inn vq ibn_loop VDDA 0 buffer_amp
Xinverter vq vref vi ibn_inv VDDA 0 inverting_amp
Xlowpass_i vi li 0 lowpass
Xlowpass_q vq lq 0 lowpass
Xhold li lq vci vcq VDDD VDDA 0 hold_pair
Xreadout vci vcq vref atest ibn_read VDDA 0 readout_amp

* wire loads as in loop_core, delay-line gates, tester and pad
Cwire_vq vq 0 60f
Cwire_vi vi 0 40f
Cwire_li li 0 20f
Cwire_lq lq 0 20f
Cwire_vci vci 0 40f
Cwire_vcq vcq 0 40f
Cwire_vref vref 0 80f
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

* loop breaks
* The buffer loop is opened with a large L and C at its inn pin. The other loops close inside
* their cells, so each is opened at the gate of its inverting input: a large C from a test source
* overrides that node in AC while the loop still sets its DC. The returned voltage is read at the
* node that drives the gate (through the feedback resistor of the readout and of the bias
* amplifiers, through the 1:1 divider of the inverting amplifier).
Lreplica vrep replica_inn 1G
Creplica replica_inn inject_replica 1
Vreplica inject_replica 0 dc 0 ac 0
Lprecharge vfollow precharge_inn 1G
Cprecharge precharge_inn inject_precharge 1
Vprecharge inject_precharge 0 dc 0 ac 0
Lbuffer vq buffer_inn 1G
Cbuffer buffer_inn inject_buffer 1
Vbuffer inject_buffer 0 dc 0 ac 0
Cinverter xinverter.fb inject_inverter 1
Vinverter inject_inverter 0 dc 0 ac 0
Creadout xreadout.fbg inject_readout 1
Vreadout inject_readout 0 dc 0 ac 0
Cvref xbias.vfb inject_vref 1
Vvref inject_vref 0 dc 0 ac 0
Ccurrent xbias.sfb inject_current 1
Vcurrent inject_current 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
echo "vref_v = $&v(vref)"

alter Vreplica ac=1
ac dec 40 1k 1G
let loop = -v(vrep) / v(replica_inn)
wrdata loop_replica.txt loop
alter Vreplica ac=0

alter Vprecharge ac=1
ac dec 40 1k 1G
let loop = -v(vfollow) / v(precharge_inn)
wrdata loop_precharge.txt loop
alter Vprecharge ac=0

alter Vbuffer ac=1
ac dec 40 1k 1G
let loop = -v(vq) / v(buffer_inn)
wrdata loop_buffer.txt loop
alter Vbuffer ac=0

alter Vinverter ac=1
ac dec 40 1k 1G
let loop = -0.5 * v(vi) / v(xinverter.fb)
wrdata loop_inverter.txt loop
alter Vinverter ac=0

alter Vreadout ac=1
ac dec 40 1k 1G
let loop = -v(atest) / v(xreadout.fbg)
wrdata loop_readout.txt loop
alter Vreadout ac=0

alter Vvref ac=1
ac dec 40 1k 1G
let loop = -v(vref) / v(xbias.vfb)
wrdata loop_vref.txt loop
alter Vvref ac=0

alter Vcurrent ac=1
ac dec 40 1k 1G
let loop = -v(xbias.s) / v(xbias.sfb)
wrdata loop_current.txt loop
alter Vcurrent ac=0

shell python3 $ROOT/measure/phase_margin.py replica=loop_replica.txt precharge=loop_precharge.txt buffer=loop_buffer.txt inverter=loop_inverter.txt readout=loop_readout.txt vref=loop_vref.txt current=loop_current.txt
.endc
.end
