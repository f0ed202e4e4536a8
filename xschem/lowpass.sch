v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -200 40 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {first section, 4.05 kOhm, low impedance so that the hold capacitor barely loads it} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1 W=50 L=50 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {15 pF} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R2 W=1 L=27.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {second section, 9 kOhm} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l8 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {5 pF} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R3 W=1 L=54.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l10 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 0 250 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {third section, 18 kOhm into the hold capacitor} 50 260 0 0 0.2 0.2 {}
T {Three sections of rising impedance: about 10 degrees less lag at the loop crossover than two equal 32 kOhm sections, for a little more ripple at 10 MHz} 0 -120 0 0 0.2 0.2 {}
