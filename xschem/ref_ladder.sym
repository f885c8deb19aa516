v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vrefp dir=inout}
L 7 130 -60 150 -60 {}
T {vrefp} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vrefn dir=inout}
L 7 130 -40 150 -40 {}
T {vrefn} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vss dir=inout}
L 7 130 -20 150 -20 {}
T {vss} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=t13 dir=out}
L 4 130 0 150 0 {}
T {t13} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=t15 dir=out}
L 4 130 20 150 20 {}
T {t15} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=t17 dir=out}
L 4 130 40 150 40 {}
T {t17} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=t19 dir=out}
L 4 130 60 150 60 {}
T {t19} 125 56 0 1 0.2 0.2 {}
