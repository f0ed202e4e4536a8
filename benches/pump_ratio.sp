* pump_ratio: static UP and DN currents of the charge pump at vcp
.option num_threads=1
.param vcp=1.05 upon=1

vdd VDDA 0 {vdd}
vss VSS 0 0
ven en VSS {vdd}

* UP held on and DN off, or the reverse with upon=0
vup up VSS {vdd*upon}
vupb upb VSS {vdd*(1-upon)}
vdn dn VSS {vdd*(1-upon)}
vdnb dnb VSS {vdd*upon}
vpre preset VSS 0
vhold vcp VSS {vcp}

xbias en VSS vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq ibp_limqb
+ ibp_limd ibn_pre ibn_start VDDA VSS bias
xpump up upb dn dnb vcp vrep preset vref en ibn_pump ibn_start VDDA VSS charge_pump
xrep vcp vrep vrep ibn_rep VDDA VSS buffer_amp
cw_vrep vrep VSS 20f

.control
set num_threads=1
op
let iup = i(vhold) * 1e6
set iups = $&iup
alterparam upon=0
reset
op
let iup = $iups
* DN draws current out of vcp, printed as a positive number
let idn = -i(vhold) * 1e6
echo "i_up_ua = $&iup"
echo "i_dn_ua = $&idn"
.endc
.end
