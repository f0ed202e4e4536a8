v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=vci}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=vcq}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=atest}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=ibn}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rg W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {isolates the feedback gate from the pad, 150 kOhm} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Mb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l3 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {bias diode, 10 uA only in test} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mta1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l7 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {signal pair source, 5 uA per side} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mta2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l11 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {signal pair source} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mtb1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} -20 220 0 1 {name=l16 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {feedback pair source} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=Mtb2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 0 {name=l19 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 400 220 0 1 {name=l20 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 440 250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {feedback pair source} 470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=Rsa W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 190 0 0 {name=l23 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 840 250 0 0 {name=l24 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 820 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {degeneration, 60 kOhm, linear over 0.3 V and no DC drop} 890 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=Rsb W=0.35 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l26 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l27 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {degeneration, matched to Rsa} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 440 0 1 {name=l30 sig_type=std_logic lab=vci}
C {devices/lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {signal pair} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 0 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 440 0 1 {name=l34 sig_type=std_logic lab=vcq}
C {devices/lab_pin.sym} 440 470 0 0 {name=l35 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 440 440 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {signal pair} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 0 {name=l37 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 440 0 1 {name=l38 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 860 470 0 0 {name=l39 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 860 440 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {feedback pair, matched to the signal pair} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l41 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l42 sig_type=std_logic lab=fbg}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l43 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {feedback pair} 1310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M5 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l45 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -20 660 0 1 {name=l46 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 660 0 0 {name=l48 sig_type=std_logic lab=VDDA}
T {mirror load} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=M6 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 690 0 0 {name=l49 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 400 660 0 1 {name=l50 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 440 630 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 660 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {mirror load} 470 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=M8 W=8 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 690 0 0 {name=l53 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 820 660 0 1 {name=l54 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 860 630 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 660 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {output stage, 40 uA into the 10 pF pad} 890 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M7 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l57 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l58 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {output sink, 40 uA} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=Cc W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l61 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 0 910 0 0 {name=l62 sig_type=std_logic lab=z}
T {Miller capacitor, 1.8 pF for the 10 pF pad} 50 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=Rz W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l63 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 420 910 0 0 {name=l64 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 400 880 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {zero nulling} 470 920 0 0 0.2 0.2 {}
