v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -370 0 0 {name=p2 lab=dl}
C {devices/opin.sym} -200 -340 0 0 {name=p6 lab=dlb}
C {devices/opin.sym} -200 -310 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -200 -250 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l6 lab=VDDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l8 lab=pu}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l9 lab=VDDD}
T {wide, so R0 and not the pfet sets the pull-up current} 110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R0 W=2 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 2 0 {name=l10 lab=pu}
C {devices/lab_pin.sym} 0 -370 2 0 {name=l11 lab=dl}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l12 lab=VSS}
T {about 460 ohm, sets the charge rate of the delay cap with less spread than a pfet alone} 110 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=14 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l13 lab=dl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l16 lab=VSS}
T {pull-down, also empties the delay cap while dl is low} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP1 W=48 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=dl}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l19 lab=pub}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l20 lab=VDDD}
T {half of MP0, same fingers, to load dl lightly} 510 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R1 W=2 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 2 0 {name=l41 lab=pub}
C {devices/lab_pin.sym} 400 -370 2 0 {name=l42 lab=mid}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=R2 W=2 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -530 2 0 {name=l44 lab=mid}
C {devices/lab_pin.sym} 400 -470 2 0 {name=l45 lab=dlb}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l46 lab=VSS}
T {two copies of R0 in series, so that dlb charges its half-size delay cap at the rate of dl} 510 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=14 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l21 lab=dlb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=dl}
C {devices/lab_pin.sym} 420 30 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 0 2 0 {name=l24 lab=VSS}
T {strong, so dl is sensed low; at 7 um the duty moved 4 % across vc at slow_cold} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP2 W=15 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 2 0 {name=l25 lab=VDDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=dlb}
C {devices/lab_pin.sym} 820 -170 2 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l28 lab=VDDD}
T {threshold above half supply, trims the high time to 50 %} 910 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=9 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=dlb}
C {devices/lab_pin.sym} 820 30 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l32 lab=VSS}
T {also loads dlb as the first stage loads dl} 910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP3 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 2 0 {name=l33 lab=VDDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 1220 -170 2 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l36 lab=VDDD}
T {2x n for equal edges} 1310 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l40 lab=VSS}
T {drives two 10 um switch gates and wire, about 60 fF} 1310 -20 0 0 0.2 0.2 {}
