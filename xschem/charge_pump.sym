v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=up dir=in}
L 4 -150 -60 -130 -60 {}
T {up} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=upb dir=in}
L 4 -150 -40 -130 -40 {}
T {upb} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=dn dir=in}
L 4 -150 -20 -130 -20 {}
T {dn} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=dnb dir=in}
L 4 -150 0 -130 0 {}
T {dnb} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcp dir=inout}
L 7 130 -60 150 -60 {}
T {vcp} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vrep dir=inout}
L 7 130 -40 150 -40 {}
T {vrep} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=preset dir=in}
L 4 -150 20 -130 20 {}
T {preset} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vpre dir=inout}
L 7 130 -20 150 -20 {}
T {vpre} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=en dir=in}
L 4 -150 40 -130 40 {}
T {en} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ibn dir=inout}
L 7 130 0 150 0 {}
T {ibn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ibs dir=inout}
L 7 130 20 150 20 {}
T {ibs} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VDDA dir=inout}
L 7 130 40 150 40 {}
T {VDDA} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=VSS dir=inout}
L 7 130 60 150 60 {}
T {VSS} 125 56 0 1 0.2 0.2 {}
