v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vdda dir=inout}
L 7 130 -130 150 -130 {}
T {vdda} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vss dir=inout}
L 7 130 -110 150 -110 {}
T {vss} 125 -114 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vrefp dir=in}
L 4 -150 -130 -130 -130 {}
T {vrefp} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vrefn dir=in}
L 4 -150 -110 -130 -110 {}
T {vrefn} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vcm dir=in}
L 4 -150 -90 -130 -90 {}
T {vcm} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=xp dir=inout}
L 7 130 -90 150 -90 {}
T {xp} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=xn dir=inout}
L 7 130 -70 150 -70 {}
T {xn} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=op dir=inout}
L 7 130 -50 150 -50 {}
T {op} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=on dir=inout}
L 7 130 -30 150 -30 {}
T {on} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vhp dir=out}
L 4 130 -10 150 -10 {}
T {vhp} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vhn dir=out}
L 4 130 10 150 10 {}
T {vhn} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=p1 dir=in}
L 4 -150 -70 -130 -70 {}
T {p1} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=s3e dir=in}
L 4 -150 -50 -130 -50 {}
T {s3e} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=s3e_b dir=in}
L 4 -150 -30 -130 -30 {}
T {s3e_b} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=s2 dir=in}
L 4 -150 -10 -130 -10 {}
T {s2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=s2_b dir=in}
L 4 -150 10 -130 10 {}
T {s2_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=s2e dir=in}
L 4 -150 30 -130 30 {}
T {s2e} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=s2e_b dir=in}
L 4 -150 50 -130 50 {}
T {s2e_b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=s3 dir=in}
L 4 -150 70 -130 70 {}
T {s3} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=s3_b dir=in}
L 4 -150 90 -130 90 {}
T {s3_b} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=sh dir=in}
L 4 -150 110 -130 110 {}
T {sh} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=sh_b dir=in}
L 4 -150 130 -130 130 {}
T {sh_b} -125 126 0 0 0.2 0.2 {}
