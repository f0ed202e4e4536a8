v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=rfp}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=rfn}
C {devices/ipin.sym} -200 -240 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=lon}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=bbp}
C {devices/iopin.sym} -200 -150 0 0 {name=p6 lab=bbn}
C {devices/iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l8 lab=bbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=lop}
C {devices/lab_pin.sym} 20 30 2 0 {name=l10 lab=rfp}
C {devices/lab_pin.sym} 20 0 2 0 {name=l11 lab=VSS}
T {Ron about 40 ohm at 1.5 V gate drive} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l12 lab=bbp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=lon}
C {devices/lab_pin.sym} 320 30 2 0 {name=l14 lab=rfn}
C {devices/lab_pin.sym} 320 0 2 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l16 lab=bbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=lop}
C {devices/lab_pin.sym} 620 30 2 0 {name=l18 lab=rfn}
C {devices/lab_pin.sym} 620 0 2 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l20 lab=bbn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=lon}
C {devices/lab_pin.sym} 920 30 2 0 {name=l22 lab=rfp}
C {devices/lab_pin.sym} 920 0 2 0 {name=l23 lab=VSS}
