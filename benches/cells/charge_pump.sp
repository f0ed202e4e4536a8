* charge_pump: UP source against DN sink with vcp held at vref
.option reltol=1e-4
.param vref=1.05

vdd VDDA 0 {vdd}
vss VSS 0 0

* bias as the bias cell delivers it, into the pump's own diodes
iibn VDDA ibn 10u
iibs VDDA ibs 4u

* enable, precharge off, precharge input at vref
ven en_src VSS pwl(0 0 20n 0 21n {vdd})
ren en_src en 1k
vpreset preset_src VSS 0
rpreset preset_src preset 1k
vvpre vpre VSS {vref}

* C_F held at vref; the replica buffer holds vrep at vcp, here an ideal source
vhold vcp VSS {vref}
vrep vrep VSS {vref}

* UP steered to vcp until 6 us, then DN alone; detector gate drive, 1 kOhm and 100 ps edges
vup up_src VSS pwl(0 {vdd} 6u {vdd} 6.0001u 0)
vupb upb_src VSS pwl(0 0 6u 0 6.0001u {vdd})
vdn dn_src VSS pwl(0 0 6u 0 6.0001u {vdd})
vdnb dnb_src VSS pwl(0 {vdd} 6u {vdd} 6.0001u 0)
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k

xdut up upb dn dnb vcp vrep preset vpre en ibn ibs VDDA VSS charge_pump

.control
set num_threads=1
tran 2n 10u
meas tran iup avg i(vhold) from=5u to=6u
meas tran idn avg i(vhold) from=9u to=10u
let i_up = iup * 1e6
let i_dn = -idn * 1e6
let mismatch = 100 * (i_up - i_dn) / i_dn
echo "i_up_ua = $&i_up"
echo "i_dn_ua = $&i_dn"
echo "mismatch_pct = $&mismatch"
.endc
.end
