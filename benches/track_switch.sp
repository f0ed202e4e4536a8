* track_switch: on-resistance of the bootstrapped track switches across the control window
.option num_threads=1 method=gear reltol=1e-4
.param vin=1.05 itest=1u

vdd VDDA 0 {vdd}
vss VSS 0 0

* lowpass outputs held by ideal sources; track low first, so that the boost capacitors charge
vini ini VSS {vin}
vinq inq VSS {vin}
vtrack track_s VSS pulse(0 {vdd} 300n 200p 200p 10u 20u)
rtrack track_s track 1k

* test current into both hold nodes from 1.5 us; the step in vci - ini is I R
iti VSS vci pwl(0 0 1.5u 0 1.51u {itest})
itq VSS vcq pwl(0 0 1.5u 0 1.51u {itest})

xhold ini inq vci vcq track VDDA VSS hold_pair

.control
set num_threads=1
let points = 11
let index = 0
let worst = 0
while index < points
  let v = 0.85 + 0.04 * index
  alterparam vin = $&v
  reset
  tran 1n 2.5u
  let vdi = v(vci) - v(ini)
  let vdq = v(vcq) - v(inq)
  meas tran di_before AVG vdi FROM=1.2u TO=1.45u
  meas tran di_after AVG vdi FROM=2.2u TO=2.45u
  meas tran dq_before AVG vdq FROM=1.2u TO=1.45u
  meas tran dq_after AVG vdq FROM=2.2u TO=2.45u
  let ri = (di_after - di_before) / 1u / 1e3
  let rq = (dq_after - dq_before) / 1u / 1e3
  let tag = 100 * v
  echo "switch_i_kohm_at_$&tag = $&ri"
  echo "switch_q_kohm_at_$&tag = $&rq"
  if ri > worst
    let worst = ri
  end
  if rq > worst
    let worst = rq
  end
  let index = index + 1
end
echo "switch_max_kohm = $&worst"
.endc
.end
