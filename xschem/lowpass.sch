v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=97.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {first section, 32 kOhm} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {5 pF, poles near 0.4 and 2.6 MHz with the hold capacitor} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R2 W=1 L=97.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {second section, 32 kOhm into the hold capacitor} 890 40 0 0 0.2 0.2 {}
