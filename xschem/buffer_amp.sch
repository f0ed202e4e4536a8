v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=ibn}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
T {two-stage NMOS-input amplifier, Miller compensated} -300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {reference diode, the bias sources 10 uA} 130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {tail 20 uA, wide for the 0.85 V input floor} 730 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1 W=10 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {input pair, weak inversion, halves for ABBA} 1330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2 W=10 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=o1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M3 W=8 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VDDA}
T {short L keeps the drains high enough for a 1.25 V input} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=M4 W=8 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 580 220 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 620 250 0 1 {name=l23 lab=o1}
C {devices/lab_pin.sym} 620 220 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M5 W=32 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l26 lab=o1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l28 lab=VDDA}
T {second stage 40 uA, 4x M4 for no systematic offset} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M6 W=40 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l30 lab=ibn}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l32 lab=VSS}
T {second stage sink 40 uA} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 1 {name=l33 lab=o1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l34 lab=out}
T {Miller capacitor 0.45 pF} 130 400 0 0 0.2 0.2 {}
