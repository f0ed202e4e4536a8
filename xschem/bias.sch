v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=en}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=test_en}
C {devices/opin.sym} -200 80 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=ibn_rep}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=ibn_loop}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=ibn_inv}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=ibn_read}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=ibn_pump}
C {devices/opin.sym} -200 320 0 0 {name=p8 lab=ibp_limi}
C {devices/opin.sym} -200 360 0 0 {name=p9 lab=ibp_limq}
C {devices/opin.sym} -200 400 0 0 {name=p10 lab=ibp_limqb}
C {devices/opin.sym} -200 440 0 0 {name=p11 lab=ibp_limd}
C {devices/opin.sym} -200 480 0 0 {name=p14 lab=ibn_pre}
C {devices/opin.sym} -200 520 0 0 {name=p15 lab=ibn_start}
C {devices/iopin.sym} -200 560 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -200 600 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mle1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDDA}
T {enable inverter} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Mle2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {enable inverter} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=Mlt1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=test_enb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VDDA}
T {test enable inverter} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mlt2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=test_enb}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {test enable inverter} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mlo1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} -20 220 0 1 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 190 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=VDDA}
T {off = en NOR test_en} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=Mlo2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 250 0 0 {name=l20 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 400 220 0 1 {name=l21 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 440 190 0 0 {name=l22 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l23 sig_type=std_logic lab=VDDA}
T {off = en NOR test_en} 470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=Mlo3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 0 {name=l24 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 820 220 0 1 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {off = en NOR test_en} 890 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=Mlo4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l28 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l29 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {off = en NOR test_en} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mln1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l32 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -20 440 0 1 {name=l33 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 410 0 0 {name=l34 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 440 0 0 {name=l35 sig_type=std_logic lab=VDDA}
T {core enable} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=Mln2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 0 {name=l36 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 400 440 0 1 {name=l37 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 440 470 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 440 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {core enable} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=Ms W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 470 0 0 {name=l40 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 820 440 0 1 {name=l41 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 860 410 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 440 0 0 {name=l43 sig_type=std_logic lab=VDDA}
T {supply switch of the reference branches} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 440 0 0 {name=Rref W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l44 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l45 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {feeds the reference diode, 530 kOhm, about 1.5 uA} 1310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Md W=0.42 L=5.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} -20 660 0 1 {name=l48 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {reference diode, its Vgs is vref, sized for the least spread over corners} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=Mdo W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 0 {name=l51 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 400 660 0 1 {name=l52 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 440 690 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 660 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {clamps the reference in power-down} 470 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 660 0 0 {name=Rt W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 630 0 0 {name=l55 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 840 690 0 0 {name=l56 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 820 660 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {tail bias branch, 330 kOhm, about 3.4 uA} 890 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=Mtd W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l58 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l59 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {tail bias diode} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mto W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l62 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} -20 880 0 1 {name=l63 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 910 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {clamps the tail bias in power-down} 50 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=Mvt W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 850 0 0 {name=l66 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 400 880 0 1 {name=l67 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 440 910 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 880 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {buffer tail, 27 uA, slews the 6 pF precharge} 470 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=Mv1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 0 {name=l70 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 820 880 0 1 {name=l71 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 860 910 0 0 {name=l72 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 860 880 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {buffer pair} 890 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=Mv2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l74 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l75 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l76 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {buffer pair} 1310 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mv3 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l78 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l79 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l81 sig_type=std_logic lab=VDDA}
T {buffer mirror} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=Mv4 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l82 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l83 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l85 sig_type=std_logic lab=VDDA}
T {buffer mirror, sources the precharge current} 470 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1100 0 0 {name=Rvf W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l86 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l87 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {feedback to the buffer gate, the stability bench breaks the loop here} 890 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1100 0 0 {name=Cv W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l89 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {output pole, 1 pF} 1310 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mit W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l91 sig_type=std_logic lab=it}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l92 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {reference amplifier tail, 5 uA, slews pg within 0.2 us} 50 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=Mi1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l95 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 400 1320 0 1 {name=l96 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l97 sig_type=std_logic lab=it}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {reference amplifier pair} 470 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=Mi2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l99 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l100 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l101 sig_type=std_logic lab=it}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {reference amplifier pair} 890 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=Mi3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l103 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 1240 1320 0 1 {name=l104 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l106 sig_type=std_logic lab=VDDA}
T {reference amplifier mirror} 1310 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=Mi4 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l107 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l108 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l110 sig_type=std_logic lab=VDDA}
T {reference amplifier mirror} 50 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=Mpg W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l111 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l112 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l114 sig_type=std_logic lab=VDDA}
T {turns the PMOS mirror off in power-down} 470 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1540 0 0 {name=Cpc W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l115 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l116 sig_type=std_logic lab=pz}
T {Miller capacitor of the current loop, 0.5 pF} 890 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1540 0 0 {name=Rpz W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1510 0 0 {name=l117 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l118 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1240 1540 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {zero nulling, near 1/gm of Mq} 1310 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mq W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l120 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l121 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l122 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l123 sig_type=std_logic lab=VDDA}
T {sets 10 uA through Rb} 50 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=Mka W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l124 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 400 1760 0 1 {name=l125 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l126 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {start-up assist, pulls pg down until s nears vraw} 470 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1760 0 0 {name=Rb W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1730 0 0 {name=l128 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1760 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {sets the current, 100 kOhm, I = vref / Rb} 890 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1760 0 0 {name=Rsf W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1730 0 0 {name=l131 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1260 1790 0 0 {name=l132 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 1240 1760 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {feedback to the amplifier gate, the stability bench breaks the loop here} 1310 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mo_ibn_rep W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l134 sig_type=std_logic lab=so_ibn_rep}
C {devices/lab_pin.sym} -20 1980 0 1 {name=l135 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l136 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l137 sig_type=std_logic lab=VDDA}
T {ibn_rep, 10 uA} 50 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=Ms_ibn_rep W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2010 0 0 {name=l138 sig_type=std_logic lab=ibn_rep}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l139 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l140 sig_type=std_logic lab=so_ibn_rep}
C {devices/lab_pin.sym} 440 1980 0 0 {name=l141 sig_type=std_logic lab=VDDA}
T {output switch} 470 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1980 0 0 {name=Mo_ibn_loop W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2010 0 0 {name=l142 sig_type=std_logic lab=so_ibn_loop}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l143 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l144 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 1980 0 0 {name=l145 sig_type=std_logic lab=VDDA}
T {ibn_loop, 10 uA} 890 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1980 0 0 {name=Ms_ibn_loop W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l146 sig_type=std_logic lab=ibn_loop}
C {devices/lab_pin.sym} 1240 1980 0 1 {name=l147 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l148 sig_type=std_logic lab=so_ibn_loop}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l149 sig_type=std_logic lab=VDDA}
T {output switch} 1310 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=Mo_ibn_inv W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l150 sig_type=std_logic lab=so_ibn_inv}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l151 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l152 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l153 sig_type=std_logic lab=VDDA}
T {ibn_inv, 10 uA} 50 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2200 0 0 {name=Ms_ibn_inv W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2230 0 0 {name=l154 sig_type=std_logic lab=ibn_inv}
C {devices/lab_pin.sym} 400 2200 0 1 {name=l155 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l156 sig_type=std_logic lab=so_ibn_inv}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l157 sig_type=std_logic lab=VDDA}
T {output switch} 470 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2200 0 0 {name=Mo_ibn_read W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l158 sig_type=std_logic lab=so_ibn_read}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l159 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l160 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l161 sig_type=std_logic lab=VDDA}
T {ibn_read, 10 uA} 890 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2200 0 0 {name=Ms_ibn_read W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2230 0 0 {name=l162 sig_type=std_logic lab=ibn_read}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l163 sig_type=std_logic lab=test_enb}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l164 sig_type=std_logic lab=so_ibn_read}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l165 sig_type=std_logic lab=VDDA}
T {output switch} 1310 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=Mo_ibn_pump W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l166 sig_type=std_logic lab=so_ibn_pump}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l167 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l168 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l169 sig_type=std_logic lab=VDDA}
T {ibn_pump, 10 uA} 50 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=Ms_ibn_pump W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l170 sig_type=std_logic lab=ibn_pump}
C {devices/lab_pin.sym} 400 2420 0 1 {name=l171 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 2390 0 0 {name=l172 sig_type=std_logic lab=so_ibn_pump}
C {devices/lab_pin.sym} 440 2420 0 0 {name=l173 sig_type=std_logic lab=VDDA}
T {output switch} 470 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2420 0 0 {name=Mon W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2450 0 0 {name=l174 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 2420 0 1 {name=l175 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 860 2390 0 0 {name=l176 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 2420 0 0 {name=l177 sig_type=std_logic lab=VDDA}
T {feeds the NMOS mirror, 10 uA} 890 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2420 0 0 {name=Msn W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2450 0 0 {name=l178 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1240 2420 0 1 {name=l179 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 2390 0 0 {name=l180 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l181 sig_type=std_logic lab=VDDA}
T {NMOS mirror switch} 1310 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=Mnd W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l182 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l183 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {NMOS mirror diode} 50 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2640 0 0 {name=Mno W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2610 0 0 {name=l186 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 2640 0 1 {name=l187 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2640 0 0 {name=l189 sig_type=std_logic lab=VSS}
T {clamps the NMOS mirror in power-down} 470 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=Mo_ibp_limi W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2610 0 0 {name=l190 sig_type=std_logic lab=so_ibp_limi}
C {devices/lab_pin.sym} 820 2640 0 1 {name=l191 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {ibp_limi, 10 uA} 890 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=Ms_ibp_limi W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2610 0 0 {name=l194 sig_type=std_logic lab=ibp_limi}
C {devices/lab_pin.sym} 1240 2640 0 1 {name=l195 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l196 sig_type=std_logic lab=so_ibp_limi}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {output switch} 1310 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Mo_ibp_limq W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l198 sig_type=std_logic lab=so_ibp_limq}
C {devices/lab_pin.sym} -20 2860 0 1 {name=l199 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {ibp_limq, 10 uA} 50 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=Ms_ibp_limq W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2830 0 0 {name=l202 sig_type=std_logic lab=ibp_limq}
C {devices/lab_pin.sym} 400 2860 0 1 {name=l203 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l204 sig_type=std_logic lab=so_ibp_limq}
C {devices/lab_pin.sym} 440 2860 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {output switch} 470 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=Mo_ibp_limqb W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l206 sig_type=std_logic lab=so_ibp_limqb}
C {devices/lab_pin.sym} 820 2860 0 1 {name=l207 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {ibp_limqb, 10 uA} 890 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2860 0 0 {name=Ms_ibp_limqb W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2830 0 0 {name=l210 sig_type=std_logic lab=ibp_limqb}
C {devices/lab_pin.sym} 1240 2860 0 1 {name=l211 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 2890 0 0 {name=l212 sig_type=std_logic lab=so_ibp_limqb}
C {devices/lab_pin.sym} 1280 2860 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {output switch} 1310 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=Mo_ibp_limd W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l214 sig_type=std_logic lab=so_ibp_limd}
C {devices/lab_pin.sym} -20 3080 0 1 {name=l215 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {ibp_limd, 10 uA} 50 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3080 0 0 {name=Ms_ibp_limd W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 3050 0 0 {name=l218 sig_type=std_logic lab=ibp_limd}
C {devices/lab_pin.sym} 400 3080 0 1 {name=l219 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 440 3110 0 0 {name=l220 sig_type=std_logic lab=so_ibp_limd}
C {devices/lab_pin.sym} 440 3080 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {output switch} 470 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3080 0 0 {name=Mo_ibn_pre W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 3050 0 1 {name=l222 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l223 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 860 3110 0 1 {name=l224 sig_type=std_logic lab=so_ibn_pre}
C {devices/lab_pin.sym} 860 3080 0 1 {name=l225 sig_type=std_logic lab=VDDA}
T {ibn_pre, 10 uA, precharge follower} 970 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3080 0 0 {name=Ms_ibn_pre W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 3050 0 1 {name=l226 sig_type=std_logic lab=so_ibn_pre}
C {devices/lab_pin.sym} 1420 3080 0 0 {name=l227 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1460 3110 0 1 {name=l228 sig_type=std_logic lab=ibn_pre}
C {devices/lab_pin.sym} 1460 3080 0 1 {name=l229 sig_type=std_logic lab=VDDA}
T {output switch} 1570 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 3080 0 0 {name=Mo_ibn_start W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2060 3050 0 1 {name=l230 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 3080 0 0 {name=l231 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2060 3110 0 1 {name=l232 sig_type=std_logic lab=so_ibn_start}
C {devices/lab_pin.sym} 2060 3080 0 1 {name=l233 sig_type=std_logic lab=VDDA}
T {ibn_start, 4 uA, reference of the pump start-up assist} 2170 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 3080 0 0 {name=Ms_ibn_start W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 3050 0 1 {name=l234 sig_type=std_logic lab=so_ibn_start}
C {devices/lab_pin.sym} 2620 3080 0 0 {name=l235 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2660 3110 0 1 {name=l236 sig_type=std_logic lab=ibn_start}
C {devices/lab_pin.sym} 2660 3080 0 1 {name=l237 sig_type=std_logic lab=VDDA}
T {output switch} 2770 3040 0 0 0.2 0.2 {}
