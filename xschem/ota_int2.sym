v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdda dir=inout}
L 7 130 -60 150 -60 {}
T {vdda} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inp dir=in}
L 4 -150 -60 -130 -60 {}
T {inp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inn dir=in}
L 4 -150 -40 -130 -40 {}
T {inn} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
L 4 130 -20 150 -20 {}
T {outp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=outn dir=out}
L 4 130 0 150 0 {}
T {outn} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vcm dir=in}
L 4 -150 -20 -130 -20 {}
T {vcm} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib dir=inout}
L 7 130 20 150 20 {}
T {ib} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=p1 dir=in}
L 4 -150 0 -130 0 {}
T {p1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=p1_b dir=in}
L 4 -150 20 -130 20 {}
T {p1_b} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=p2 dir=in}
L 4 -150 40 -130 40 {}
T {p2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=p2_b dir=in}
L 4 -150 60 -130 60 {}
T {p2_b} -125 56 0 0 0.2 0.2 {}
