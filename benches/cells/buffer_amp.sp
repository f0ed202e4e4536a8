* buffer_amp: loop gain as the loop buffer (vq = vcp) in its own load
.option reltol=1e-4
.param vref=1.05

vdd VDDA 0 {vdd}
vss VSS 0 0

* bias cell's 10 uA into the diode XMB
iibn VDDA ibn 10u

* vcp on C_F, fed by the pump's high output impedance
vvref vref VSS {vref}
rcp vref vcp 1meg
xcf vcp VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=25 MF=4 m=4

xdut vcp inn vq ibn VDDA VSS buffer_amp

* The inverting amplifier's input resistor ends on its virtual ground at vref.
xrin vq vref VSS sky130_fd_pr__res_high_po W=1 L=304

* lowpass of the Q path into the closed track switch and the hold capacitor
xr1 mid vq VSS sky130_fd_pr__res_high_po W=1 L=12.3
xc1 mid VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=3 m=3
xr2 inner mid VSS sky130_fd_pr__res_high_po W=1 L=27.4
xc2 inner VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xr3 lq inner VSS sky130_fd_pr__res_high_po W=1 L=54.7
xhold lq VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* routes as estimated in loop_core
cwire_vq vq VSS 60f
cwire_lq lq VSS 20f

* loop opened at inn: 1 GH keeps the DC follower, 1 F injects the test signal
lbreak vq inn 1G
cbreak inn inject 1
vinject inject VSS dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
op
echo "vq_v = $&v(vq)"
ac dec 40 1k 1G
let loop = -v(vq) / v(inn)
wrdata loop_buffer.txt loop
shell python3 $ROOT/measure/phase_margin.py buffer=loop_buffer.txt
.endc
.end
