v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -232 0 0 0.2 0.2 {}
P 4 5 130 -220 -130 -220 -130 220 130 220 130 -220 {}
B 5 147.5 -212.5 152.5 -207.5 {name=vdda dir=inout}
L 7 130 -210 150 -210 {}
T {vdda} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=vss dir=inout}
L 7 130 -190 150 -190 {}
T {vss} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=x1p dir=inout}
L 7 130 -170 150 -170 {}
T {x1p} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=x1n dir=inout}
L 7 130 -150 150 -150 {}
T {x1n} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vcm dir=inout}
L 7 130 -130 150 -130 {}
T {vcm} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vrefp dir=inout}
L 7 130 -110 150 -110 {}
T {vrefp} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vrefn dir=inout}
L 7 130 -90 150 -90 {}
T {vrefn} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=sump dir=inout}
L 7 130 -70 150 -70 {}
T {sump} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=sumn dir=inout}
L 7 130 -50 150 -50 {}
T {sumn} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=outp dir=inout}
L 7 130 -30 150 -30 {}
T {outp} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=outn dir=inout}
L 7 130 -10 150 -10 {}
T {outn} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=p1 dir=in}
L 4 -150 -210 -130 -210 {}
T {p1} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=p1_b dir=in}
L 4 -150 -190 -130 -190 {}
T {p1_b} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=p1e dir=in}
L 4 -150 -170 -130 -170 {}
T {p1e} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=p1e_b dir=in}
L 4 -150 -150 -130 -150 {}
T {p1e_b} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=p2 dir=in}
L 4 -150 -130 -130 -130 {}
T {p2} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=p2_b dir=in}
L 4 -150 -110 -130 -110 {}
T {p2_b} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=p2e dir=in}
L 4 -150 -90 -130 -90 {}
T {p2e} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=p2e_b dir=in}
L 4 -150 -70 -130 -70 {}
T {p2e_b} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=rst dir=in}
L 4 -150 -50 -130 -50 {}
T {rst} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=rst_b dir=in}
L 4 -150 -30 -130 -30 {}
T {rst_b} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=uap dir=in}
L 4 -150 -10 -130 -10 {}
T {uap} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=uap_b dir=in}
L 4 -150 10 -130 10 {}
T {uap_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=uaz dir=in}
L 4 -150 30 -130 30 {}
T {uaz} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=uaz_b dir=in}
L 4 -150 50 -130 50 {}
T {uaz_b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=uam dir=in}
L 4 -150 70 -130 70 {}
T {uam} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=uam_b dir=in}
L 4 -150 90 -130 90 {}
T {uam_b} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=ubp dir=in}
L 4 -150 110 -130 110 {}
T {ubp} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=ubp_b dir=in}
L 4 -150 130 -130 130 {}
T {ubp_b} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=ubz dir=in}
L 4 -150 150 -130 150 {}
T {ubz} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=ubz_b dir=in}
L 4 -150 170 -130 170 {}
T {ubz_b} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=ubm dir=in}
L 4 -150 190 -130 190 {}
T {ubm} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=ubm_b dir=in}
L 4 -150 210 -130 210 {}
T {ubm_b} -125 206 0 0 0.2 0.2 {}
