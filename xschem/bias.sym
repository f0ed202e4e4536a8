v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=en dir=in}
L 4 -150 -130 -130 -130 {}
T {en} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=test_en dir=in}
L 4 -150 -110 -130 -110 {}
T {test_en} -125 -114 0 0 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vref dir=out}
L 4 130 -130 150 -130 {}
T {vref} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=ibn_rep dir=out}
L 4 130 -110 150 -110 {}
T {ibn_rep} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=ibn_loop dir=out}
L 4 130 -90 150 -90 {}
T {ibn_loop} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=ibn_inv dir=out}
L 4 130 -70 150 -70 {}
T {ibn_inv} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ibn_read dir=out}
L 4 130 -50 150 -50 {}
T {ibn_read} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ibn_pump dir=out}
L 4 130 -30 150 -30 {}
T {ibn_pump} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ibp_limi dir=out}
L 4 130 -10 150 -10 {}
T {ibp_limi} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ibp_limq dir=out}
L 4 130 10 150 10 {}
T {ibp_limq} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ibp_limqb dir=out}
L 4 130 30 150 30 {}
T {ibp_limqb} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ibp_limd dir=out}
L 4 130 50 150 50 {}
T {ibp_limd} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=ibn_pre dir=out}
L 4 130 70 150 70 {}
T {ibn_pre} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=ibn_start dir=out}
L 4 130 90 150 90 {}
T {ibn_start} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VDDA dir=inout}
L 7 130 110 150 110 {}
T {VDDA} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=VSS dir=inout}
L 7 130 130 150 130 {}
T {VSS} 125 126 0 1 0.2 0.2 {}
