v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=vref}
C {devices/opin.sym} -200 80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=ibn}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rin W=1 L=304 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {input resistor, 100 kOhm, matched to Rf} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=Rf W=1 L=304 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {feedback resistor, 100 kOhm} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {bias diode, 10 uA from the bias cell} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mt W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l11 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {tail, 20 uA} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l14 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 220 0 1 {name=l15 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {input pair, NMOS for the 0.85 to 1.25 V window} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 0 {name=l18 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 220 0 1 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 440 250 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 220 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {input pair} 470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=M3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 250 0 0 {name=l22 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 820 220 0 1 {name=l23 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 860 190 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 220 0 0 {name=l25 sig_type=std_logic lab=VDDA}
T {mirror load, wide for a low Vsg at slow_cold} 890 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l27 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l29 sig_type=std_logic lab=VDDA}
T {mirror load} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M6 W=8 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 440 0 1 {name=l31 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 440 0 0 {name=l33 sig_type=std_logic lab=VDDA}
T {output stage, 40 uA with 4 fingers} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M7 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 440 0 1 {name=l35 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 470 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 440 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {output sink, 40 uA} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=Cc W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 410 0 0 {name=l38 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 840 470 0 0 {name=l39 sig_type=std_logic lab=z}
T {Miller capacitor, 1 pF} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 440 0 0 {name=Rz W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l40 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {zero nulling, near 1/gm of M6} 1310 480 0 0 0.2 0.2 {}
