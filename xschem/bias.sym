v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=en dir=in}
L 4 -150 -110 -130 -110 {}
T {en} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=test_en dir=in}
L 4 -150 -90 -130 -90 {}
T {test_en} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vref dir=out}
L 4 130 -110 150 -110 {}
T {vref} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=ibn_rep dir=out}
L 4 130 -90 150 -90 {}
T {ibn_rep} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=ibn_loop dir=out}
L 4 130 -70 150 -70 {}
T {ibn_loop} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ibn_inv dir=out}
L 4 130 -50 150 -50 {}
T {ibn_inv} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ibn_read dir=out}
L 4 130 -30 150 -30 {}
T {ibn_read} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ibn_pump dir=out}
L 4 130 -10 150 -10 {}
T {ibn_pump} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ibp_limi dir=out}
L 4 130 10 150 10 {}
T {ibp_limi} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ibp_limq dir=out}
L 4 130 30 150 30 {}
T {ibp_limq} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ibp_limqb dir=out}
L 4 130 50 150 50 {}
T {ibp_limqb} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=ibp_limd dir=out}
L 4 130 70 150 70 {}
T {ibp_limd} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=VDDA dir=inout}
L 7 130 90 150 90 {}
T {VDDA} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VSS dir=inout}
L 7 130 110 150 110 {}
T {VSS} 125 106 0 1 0.2 0.2 {}
