v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdda dir=inout}
L 7 130 -50 150 -50 {}
T {vdda} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vccd dir=inout}
L 7 130 -10 150 -10 {}
T {vccd} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=lp dir=in}
L 4 -150 -50 -130 -50 {}
T {lp} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ib1 dir=out}
L 4 130 10 150 10 {}
T {ib1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ib2 dir=out}
L 4 130 30 150 30 {}
T {ib2} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ibh dir=out}
L 4 130 50 150 50 {}
T {ibh} 125 46 0 1 0.2 0.2 {}
