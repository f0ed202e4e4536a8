v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=dlp}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=dln}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=test_en}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l6 lab=dlp}
C {devices/lab_pin.sym} 0 30 2 0 {name=l7 lab=footp}
T {24 fF, +5 degrees at tt; it slows only the rising edge of dl} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 0 70 2 0 {name=l8 lab=footp}
C {devices/lab_pin.sym} -40 100 0 0 {name=l9 lab=test_en}
C {devices/lab_pin.sym} 0 130 2 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 0 100 2 0 {name=l11 lab=VSS}
T {bottom-plate switch, full gate drive whatever dl does} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 2 0 {name=l12 lab=dln}
C {devices/lab_pin.sym} 500 30 2 0 {name=l13 lab=footn}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 70 2 0 {name=l14 lab=footn}
C {devices/lab_pin.sym} 460 100 0 0 {name=l15 lab=test_en}
C {devices/lab_pin.sym} 500 130 2 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 500 100 2 0 {name=l17 lab=VSS}
