v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=dl}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=vc}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=12 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l4 lab=dl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=vc}
C {devices/lab_pin.sym} 20 30 2 0 {name=l6 lab=store}
C {devices/lab_pin.sym} 20 0 2 0 {name=l7 lab=VSS}
T {one unit, two on dl and one on dlb; 12 um finger, so the cap charges within the edge at slow_cold; L=0.3 halves the K spread over corners} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 W=5.1 L=5.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 2 0 {name=l8 lab=store}
C {devices/lab_pin.sym} 0 230 2 0 {name=l9 lab=VSS}
T {53 fF, sets K together with the gate area of M1} 110 180 0 0 0.2 0.2 {}
