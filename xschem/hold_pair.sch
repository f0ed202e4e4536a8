v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=ini}
C {devices/ipin.sym} -200 40 0 0 {name=p1 lab=inq}
C {devices/opin.sym} -200 80 0 0 {name=p2 lab=vci}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=vcq}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=track}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mip W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDDA}
T {track inverter} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Min W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {track inverter} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mswi W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=vci}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=ini}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {track switch, about 2 kOhm at slow_cold, L=0.5 for leakage} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=Cbi W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l12 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l13 sig_type=std_logic lab=bi}
T {boost capacitor, 0.2 pF, 10x the gate load} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mii W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l14 sig_type=std_logic lab=ini}
C {devices/lab_pin.sym} -20 220 0 1 {name=l15 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {bottom plate follows the input while tracking} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=Mbi W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 0 {name=l18 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 400 220 0 1 {name=l19 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 440 250 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 220 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {bottom plate to ground in hold} 470 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=Mci W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 250 0 0 {name=l22 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 820 220 0 1 {name=l23 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 860 190 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 220 0 0 {name=l25 sig_type=std_logic lab=ti}
T {recharges the top plate in hold, well on the top plate} 890 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=Mti W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l26 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l27 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l28 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l29 sig_type=std_logic lab=ti}
T {top plate onto the switch gate} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Mui W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} -20 440 0 1 {name=l31 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 410 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 440 0 0 {name=l33 sig_type=std_logic lab=VDDA}
T {keeps Mt off in hold} 50 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=Mpi W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 0 {name=l34 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} 400 440 0 1 {name=l35 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 440 470 0 0 {name=l36 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 440 440 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {turns Mt on at the start of track} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=Mqi W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 0 {name=l38 sig_type=std_logic lab=pi}
C {devices/lab_pin.sym} 820 440 0 1 {name=l39 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 860 470 0 0 {name=l40 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 860 440 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {holds Mt gate at the bottom plate, Vgs stays at VDDA} 890 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=Mki W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l42 sig_type=std_logic lab=gi}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l44 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {cascode, keeps the boosted gate off Mg drain} 1310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mgi W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l46 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} -20 660 0 1 {name=l47 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 20 690 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {switch gate to ground in hold} 50 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 660 0 0 {name=Chi W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l50 sig_type=std_logic lab=vci}
C {devices/lab_pin.sym} 420 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {hold capacitor, 5 pF} 470 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=Mswq W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 0 {name=l52 sig_type=std_logic lab=vcq}
C {devices/lab_pin.sym} 820 660 0 1 {name=l53 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 860 690 0 0 {name=l54 sig_type=std_logic lab=inq}
C {devices/lab_pin.sym} 860 660 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {track switch, about 2 kOhm at slow_cold, L=0.5 for leakage} 890 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 660 0 0 {name=Cbq W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l56 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l57 sig_type=std_logic lab=bq}
T {boost capacitor, 0.2 pF, 10x the gate load} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Miq W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l58 sig_type=std_logic lab=inq}
C {devices/lab_pin.sym} -20 880 0 1 {name=l59 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 20 910 0 0 {name=l60 sig_type=std_logic lab=bq}
C {devices/lab_pin.sym} 20 880 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {bottom plate follows the input while tracking} 50 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=Mbq W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 850 0 0 {name=l62 sig_type=std_logic lab=bq}
C {devices/lab_pin.sym} 400 880 0 1 {name=l63 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 440 910 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 880 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {bottom plate to ground in hold} 470 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=Mcq W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 910 0 0 {name=l66 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 820 880 0 1 {name=l67 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 860 850 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 860 880 0 0 {name=l69 sig_type=std_logic lab=tq}
T {recharges the top plate in hold, well on the top plate} 890 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=Mtq W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l70 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l71 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l72 sig_type=std_logic lab=tq}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l73 sig_type=std_logic lab=tq}
T {top plate onto the switch gate} 1310 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Muq W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l74 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l75 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l77 sig_type=std_logic lab=VDDA}
T {keeps Mt off in hold} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=Mpq W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l78 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l79 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l80 sig_type=std_logic lab=bq}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {turns Mt on at the start of track} 470 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=Mqq W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l82 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l83 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l84 sig_type=std_logic lab=bq}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {holds Mt gate at the bottom plate, Vgs stays at VDDA} 890 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=Mkq W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l86 sig_type=std_logic lab=gq}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l88 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {cascode, keeps the boosted gate off Mg drain} 1310 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Mgq W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l90 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l91 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {switch gate to ground in hold} 50 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1320 0 0 {name=Chq W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l94 sig_type=std_logic lab=vcq}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {hold capacitor, 5 pF} 470 1360 0 0 0.2 0.2 {}
