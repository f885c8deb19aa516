v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vdda dir=inout}
L 7 130 -140 150 -140 {}
T {vdda} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=vss dir=inout}
L 7 130 -120 150 -120 {}
T {vss} 125 -124 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vrefp dir=in}
L 4 -150 -140 -130 -140 {}
T {vrefp} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vrefn dir=in}
L 4 -150 -120 -130 -120 {}
T {vrefn} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=vcm dir=in}
L 4 -150 -100 -130 -100 {}
T {vcm} -125 -104 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=xp dir=inout}
L 7 130 -100 150 -100 {}
T {xp} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=xn dir=inout}
L 7 130 -80 150 -80 {}
T {xn} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=op dir=inout}
L 7 130 -60 150 -60 {}
T {op} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=on dir=inout}
L 7 130 -40 150 -40 {}
T {on} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vhp dir=out}
L 4 130 -20 150 -20 {}
T {vhp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vhn dir=out}
L 4 130 0 150 0 {}
T {vhn} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=p1 dir=in}
L 4 -150 -80 -130 -80 {}
T {p1} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=p1_b dir=in}
L 4 -150 -60 -130 -60 {}
T {p1_b} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=s3e dir=in}
L 4 -150 -40 -130 -40 {}
T {s3e} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=s3e_b dir=in}
L 4 -150 -20 -130 -20 {}
T {s3e_b} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=s2 dir=in}
L 4 -150 0 -130 0 {}
T {s2} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=s2_b dir=in}
L 4 -150 20 -130 20 {}
T {s2_b} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=s2e dir=in}
L 4 -150 40 -130 40 {}
T {s2e} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=s2e_b dir=in}
L 4 -150 60 -130 60 {}
T {s2e_b} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=s3 dir=in}
L 4 -150 80 -130 80 {}
T {s3} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=s3_b dir=in}
L 4 -150 100 -130 100 {}
T {s3_b} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=sh dir=in}
L 4 -150 120 -130 120 {}
T {sh} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=sh_b dir=in}
L 4 -150 140 -130 140 {}
T {sh_b} -125 136 0 0 0.2 0.2 {}
