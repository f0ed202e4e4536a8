v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flags C_F below the control window at the start of WARMUP} -160 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -140 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -160 -120 0 0 {name=p2 lab=en}
C {devices/opin.sym} -160 -100 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -160 -80 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -160 -60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {weak pull-up, about 1 uA, sets the threshold against M2} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
T {wide against M1, so y falls once in passes about one threshold} 50 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 90 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 180 120 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 220 150 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l12 lab=VSS}
T {holds y low while disabled} 250 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 90 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 380 120 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 420 150 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 120 0 0 {name=l20 lab=VSS}
T {enable inverter, minimum size} 450 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=yb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 90 0 0 {name=l25 lab=yb}
C {devices/lab_pin.sym} 580 120 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 620 150 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 120 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=yb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 90 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 780 120 0 0 {name=l34 lab=yb}
C {devices/lab_pin.sym} 820 150 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 120 0 0 {name=l36 lab=VSS}
T {two inverters square up the slow node y} 650 50 0 0 0.2 0.2 {}
