v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vcp}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vrep}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=preset}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vpre}
C {devices/ipin.sym} -300 240 0 0 {name=p12 lab=en}
C {devices/iopin.sym} -300 270 0 0 {name=p9 lab=ibn}
C {devices/iopin.sym} -300 300 0 0 {name=p13 lab=ibs}
C {devices/iopin.sym} -300 330 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -300 360 0 0 {name=p11 lab=VSS}
T {steered wide-swing cascode charge pump with replica node} -300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RN W=1 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {25 kOhm above the reference diode sets the cascode gates, sinks at 0.25 V drain} 130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNRA W=20 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l4 lab=xnr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 lab=gn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l7 lab=VSS}
T {reference, a quarter of the sink area, its mismatch only moves both currents} 730 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNRB W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l8 lab=gn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l10 lab=xnr}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=VSS}
T {cascode, as MNDB} 1330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNDA W=40 L=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l12 lab=xnd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l15 lab=VSS}
T {DN sink 10 uA, L 16 for 0.23 pct pair matching with MNCA} 1930 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNDB W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l16 lab=nd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=xnd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l19 lab=VSS}
T {DN cascode, small: nd follows the ramp of C_F in each pulse and its charge then goes to vrep} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNCA W=40 L=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 1 {name=l20 lab=xnc}
C {devices/lab_pin.sym} 580 220 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 620 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 220 0 1 {name=l23 lab=VSS}
T {copy of the DN sink feeds the PMOS reference, so UP and DN share one current} 730 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNCB W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l24 lab=pb}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l25 lab=ibn}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l26 lab=xnc}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l27 lab=VSS}
T {as MNDB, 80 mV of Vds left at slow_cold} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MPRA W=80 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l30 lab=xpr}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l31 lab=VDDA}
T {reference, W/L 6.7 keeps pb above 0.3 V at slow_cold, L 12 for 0.26 pct matching} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPRB W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l32 lab=xpr}
C {devices/lab_pin.sym} -20 440 0 0 {name=l33 lab=pc}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=pb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l35 lab=VDDA}
T {cascode, as MPUB} 130 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPUA W=80 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 580 440 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 620 470 0 1 {name=l38 lab=xpu}
C {devices/lab_pin.sym} 620 440 0 1 {name=l39 lab=VDDA}
T {UP source 10 uA} 730 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MPUB W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l40 lab=xpu}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l41 lab=pc}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l42 lab=nu}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l43 lab=VDDA}
T {UP cascode, small as MNDB, 80 mV of Vsd left at vcp 1.25 V and slow_cold} 1330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPX W=100 L=3 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l44 lab=sx}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l46 lab=gx}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l47 lab=VDDA}
T {cascode bias current, about 10 uA, wide so that it holds 10 uA over RX} 1930 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNX W=20 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l48 lab=gx}
C {devices/lab_pin.sym} -20 660 0 0 {name=l49 lab=gx}
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l51 lab=VSS}
T {cascode bias mirror, low Vdsat for pc near 0.2 V} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MNK W=20 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l52 lab=pc}
C {devices/lab_pin.sym} 580 660 0 0 {name=l53 lab=gx}
C {devices/lab_pin.sym} 620 690 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 620 660 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MPKA W=32 L=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l57 lab=pc}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l58 lab=xk}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l59 lab=VDDA}
T {source drain voltage of MPRA and MPUA, 0.25 V at slow_cold} 1330 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MPKB W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l60 lab=xk}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l61 lab=pc}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l62 lab=pc}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l63 lab=VDDA}
T {replica of the cascodes} 1930 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MSU1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l64 lab=nu}
C {devices/lab_pin.sym} -20 880 0 0 {name=l65 lab=upb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l66 lab=vcp}
C {devices/lab_pin.sym} 20 880 0 1 {name=l67 lab=VDDA}
T {UP to vcp, small so that nu carries little charge} 130 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=MSU2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 850 0 1 {name=l68 lab=nu}
C {devices/lab_pin.sym} 580 880 0 0 {name=l69 lab=up}
C {devices/lab_pin.sym} 620 910 0 1 {name=l70 lab=vrep}
C {devices/lab_pin.sym} 620 880 0 1 {name=l71 lab=VDDA}
T {UP to the replica node while off} 730 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MSD1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l72 lab=vcp}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l73 lab=dn}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l74 lab=nd}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l75 lab=VSS}
T {DN from vcp, small as MSU1} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MSD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l76 lab=vrep}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l77 lab=dnb}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l78 lab=nd}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l79 lab=VSS}
T {DN from the replica node while off} 1930 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MPN W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l80 lab=vcp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l81 lab=preset}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l82 lab=vpre}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l83 lab=VSS}
T {precharge, nfet half} 130 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MPP W=40 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l84 lab=vpre}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l85 lab=presetb}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l86 lab=vcp}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l87 lab=VDDA}
T {precharge, pfet half, wide to conduct near vref at slow_cold} 730 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNPB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l88 lab=presetb}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l89 lab=preset}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MPPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l93 lab=preset}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l94 lab=presetb}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l95 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MEA W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l300 lab=VDDA}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l301 lab=en}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l302 lab=enb}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l303 lab=VDDA}
T {enable inverter} 130 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=MEB W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l304 lab=enb}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l305 lab=en}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=MSD W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l308 lab=ibs}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l309 lab=ibs}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l311 lab=VSS}
T {start reference diode for 4 uA of ibs, L 4 so that its copies match} 1330 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MSG W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1290 0 1 {name=l312 lab=gp}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l313 lab=ibs}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l315 lab=VSS}
T {2 uA for the gn comparison} 1930 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPD W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l316 lab=VDDA}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l317 lab=gp}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l318 lab=gp}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l319 lab=VDDA}
T {turns the 2 uA into a source} 130 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1540 0 0 {name=MPS W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l320 lab=VDDA}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l321 lab=gp}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l322 lab=gs}
C {devices/lab_pin.sym} 620 1540 0 1 {name=l323 lab=VDDA}
T {2 uA reference against the gn sense} 730 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=MGS W=4.6 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1510 0 1 {name=l324 lab=gs}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l325 lab=gn}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 1220 1540 0 1 {name=l327 lab=VSS}
T {gn sense, L as MNRA, about 2.3 uA at the final gn} 1330 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=MGD W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l328 lab=gs}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l329 lab=gs}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 1820 1540 0 1 {name=l331 lab=VSS}
T {takes the shortfall of the sense} 1930 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MGO W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l332 lab=kg}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l333 lab=gs}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l335 lab=VSS}
T {gain 5} 130 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=MKG W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l336 lab=VDDA}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l337 lab=kg}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l338 lab=kg}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l339 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1760 0 0 {name=MGK W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l340 lab=VDDA}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l341 lab=kg}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l342 lab=gn}
C {devices/lab_pin.sym} 1220 1760 0 1 {name=l343 lab=VDDA}
T {gn kick, gain 4, at most about 40 uA} 1330 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MGB W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l344 lab=VDDA}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l345 lab=gp}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l346 lab=kg}
C {devices/lab_pin.sym} 1820 1760 0 1 {name=l347 lab=VDDA}
T {1 uA holds the kick off below a shortfall of 0.2 uA} 1930 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MGC W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l348 lab=VDDA}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l349 lab=en}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l350 lab=kg}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l351 lab=VDDA}
T {holds the kick off while en is low} 130 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1980 0 0 {name=MSB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l352 lab=bs}
C {devices/lab_pin.sym} 580 1980 0 0 {name=l353 lab=ibs}
C {devices/lab_pin.sym} 620 2010 0 1 {name=l354 lab=VSS}
C {devices/lab_pin.sym} 620 1980 0 1 {name=l355 lab=VSS}
T {2 uA reference against the pb sense} 730 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1980 0 0 {name=MBS W=3.1 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l356 lab=VDDA}
C {devices/lab_pin.sym} 1180 1980 0 0 {name=l357 lab=pb}
C {devices/lab_pin.sym} 1220 2010 0 1 {name=l358 lab=bs}
C {devices/lab_pin.sym} 1220 1980 0 1 {name=l359 lab=VDDA}
T {pb sense, 2 uA at the final pb, L 3 so that its gate charge stays small} 1330 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=MBD W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1950 0 1 {name=l360 lab=VDDA}
C {devices/lab_pin.sym} 1780 1980 0 0 {name=l361 lab=bs}
C {devices/lab_pin.sym} 1820 2010 0 1 {name=l362 lab=bs}
C {devices/lab_pin.sym} 1820 1980 0 1 {name=l363 lab=VDDA}
T {takes the shortfall of the sense} 1930 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MBO W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l364 lab=VDDA}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l365 lab=bs}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l366 lab=kb}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l367 lab=VDDA}
T {gain 5} 130 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MKB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l368 lab=kb}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l369 lab=kb}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l370 lab=VSS}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l371 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MBK W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l372 lab=pb}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l373 lab=kb}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l375 lab=VSS}
T {pb kick, gain 8, at most about 80 uA} 1330 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MBB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l376 lab=kb}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l377 lab=ibs}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l379 lab=VSS}
T {1 uA holds the kick off below a shortfall of 0.2 uA} 1930 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MBC W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l380 lab=kb}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l381 lab=enb}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l382 lab=VSS}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l383 lab=VSS}
T {holds the kick off while en is low} 130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2420 0 0 {name=MSC W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2390 0 1 {name=l384 lab=cs}
C {devices/lab_pin.sym} 580 2420 0 0 {name=l385 lab=ibs}
C {devices/lab_pin.sym} 620 2450 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 620 2420 0 1 {name=l387 lab=VSS}
T {2 uA reference against the pc sense} 730 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2420 0 0 {name=MCS W=1.12 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2390 0 1 {name=l388 lab=VDDA}
C {devices/lab_pin.sym} 1180 2420 0 0 {name=l389 lab=pc}
C {devices/lab_pin.sym} 1220 2450 0 1 {name=l390 lab=cs}
C {devices/lab_pin.sym} 1220 2420 0 1 {name=l391 lab=VDDA}
T {pc sense, 2 uA at the final pc at slow_cold, up to 2.4 uA elsewhere} 1330 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2420 0 0 {name=MCD W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2390 0 1 {name=l392 lab=VDDA}
C {devices/lab_pin.sym} 1780 2420 0 0 {name=l393 lab=cs}
C {devices/lab_pin.sym} 1820 2450 0 1 {name=l394 lab=cs}
C {devices/lab_pin.sym} 1820 2420 0 1 {name=l395 lab=VDDA}
T {takes the shortfall of the sense} 1930 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MCO W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l396 lab=VDDA}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l397 lab=cs}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l398 lab=kc}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l399 lab=VDDA}
T {gain 5} 130 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2640 0 0 {name=MKC W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2610 0 1 {name=l400 lab=kc}
C {devices/lab_pin.sym} 580 2640 0 0 {name=l401 lab=kc}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 620 2640 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2640 0 0 {name=MCK W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2610 0 1 {name=l404 lab=pc}
C {devices/lab_pin.sym} 1180 2640 0 0 {name=l405 lab=kc}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 1220 2640 0 1 {name=l407 lab=VSS}
T {pc kick, gain 4, at most about 40 uA} 1330 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2640 0 0 {name=MCB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2610 0 1 {name=l408 lab=kc}
C {devices/lab_pin.sym} 1780 2640 0 0 {name=l409 lab=ibs}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1820 2640 0 1 {name=l411 lab=VSS}
T {1 uA holds the kick off below a shortfall of 0.2 uA} 1930 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MCC W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l412 lab=kc}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l413 lab=enb}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l415 lab=VSS}
T {holds the kick off while en is low} 130 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2860 0 0 {name=RX W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l416 lab=VDDA}
C {devices/lab_pin.sym} 600 2890 0 1 {name=l417 lab=sx}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l418 lab=VSS}
T {8 kOhm degenerates MPX, so that pc follows the tail of pb at 1.4 times its error instead of 2.3} 730 2820 0 0 0.2 0.2 {}
