* limiter: input-referred offset, gain and delay into the detector gates' inputs
.option num_threads=1 reltol=1e-4

.param cm=0.3 ibias=10u amp=0.32 fbb=10meg

vdd VDDA 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}
ven en VSS {vdd}

* bias sink of the bias cell into the diode MB
ibias ibp VSS {ibias}

* differential baseband about the common mode, 200 ohm from the mixer and 2 pF next stage per pin
vdiff vd VSS dc 0 sin(0 {amp} {fbb} 0 0 0)
vcm cm VSS {cm}
eplus sp cm vd VSS 0.5
eminus sn cm vd VSS -0.5
rp sp inp 200
rn sn inn 200
cp inp VSS 2p
cn inn VSS 2p

xdut inp inn out en ibp VDDA VSS limiter

* detector gates' input buffer and flop input on qp, and the route between the cells
xnb qb out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpb qb out VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnd qd out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpd qd out VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cw out VSS 10f

.control
set num_threads=1
save v(out) v(half) v(vd) v(xdut.o1)

* offset: differential input at which out crosses vdd/2
dc vdiff -25m 25m 5u
meas dc vos when v(out)=v(half)
let offset_mv = vos * 1000
echo "offset_mv = $&offset_mv"

* first-stage gain at the crossing
let slope1 = deriv(v(xdut.o1))
meas dc gain1 find slope1 when v(out)=v(half)
let gain_db = 20 * log10(abs(gain1))
echo "stage1_gain_db = $&gain_db"
let threshold = v(half)[0]
set threshold = $&threshold

* delay from the zero crossings of a 10 MHz baseband at full amplitude
tran 20p 160n
meas tran trise trig v(vd) val=0 rise=1 td=90n targ v(out) val=$threshold rise=1 td=90n
meas tran tfall trig v(vd) val=0 fall=1 td=90n targ v(out) val=$threshold fall=1 td=90n
let rise_ns = trise * 1e9
let fall_ns = tfall * 1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
.endc
.end
