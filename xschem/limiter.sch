v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=ibp}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
T {PMOS-input limiter, out high while inp > inn} -300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB W=21 L=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ibp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {reference diode, the bias sinks 10 uA, 44 um2 because the tail match sets the delay match} 130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=ibp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDDA}
T {bias gate to VDDA while disabled} 730 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MT W=105 L=2.1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=ibp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {tail 50 uA, W/L 50 for headroom, 220 um2 so the delay tracks the reference} 1330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI1 W=120 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=d1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=tail}
T {W*L 30 um2 for 1 mV offset sigma, L short for headroom at CM 0.2 V} 1930 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MI2 W=120 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=o1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=tail}
T {matched to MI1} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=ML1 W=6 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 1 {name=l21 lab=d1}
C {devices/lab_pin.sym} 580 220 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 620 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 220 0 1 {name=l24 lab=VSS}
T {mirror load, 18 um2 and low gm for 0.3 mV input-referred} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=ML2 W=6 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l25 lab=o1}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MCLR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l29 lab=o1}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l32 lab=VSS}
T {first stage held low while disabled} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNEN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=enb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {enable inverter} 130 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPEN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 580 440 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 620 470 0 1 {name=l39 lab=enb}
C {devices/lab_pin.sym} 620 440 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MG W=4 L=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l41 lab=o2}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l42 lab=o1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l44 lab=VSS}
T {small second stage keeps the first-stage output fast} 1330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MS W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l46 lab=ibp}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l47 lab=o2}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l48 lab=VDDA}
T {second stage load about 15 uA, small gate on the bias node} 1930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MSET W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=o2}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VDDA}
T {second stage held high while disabled} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l53 lab=o3}
C {devices/lab_pin.sym} 580 660 0 0 {name=l54 lab=o2}
C {devices/lab_pin.sym} 620 690 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 660 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l58 lab=o2}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l59 lab=o3}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MN2a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l61 lab=o4}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l62 lab=o3}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l63 lab=2_x}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l64 lab=VSS}
T {output gated by en} 1930 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN2b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=2_x}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=MP2a W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 850 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 580 880 0 0 {name=l70 lab=o3}
C {devices/lab_pin.sym} 620 910 0 1 {name=l71 lab=o4}
C {devices/lab_pin.sym} 620 880 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MP2b W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l75 lab=o4}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l78 lab=o4}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l80 lab=VSS}
T {drives the gates input buffers} 1930 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=o4}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=out}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VDDA}
