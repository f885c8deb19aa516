v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -252 0 0 0.2 0.2 {}
P 4 5 130 -240 -130 -240 -130 240 130 240 130 -240 {}
B 5 147.5 -232.5 152.5 -227.5 {name=vccd dir=inout}
L 7 130 -230 150 -230 {}
T {vccd} 125 -234 0 1 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=vss dir=inout}
L 7 130 -210 150 -210 {}
T {vss} 125 -214 0 1 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=therm3 dir=in}
L 4 -150 -230 -130 -230 {}
T {therm3} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=therm2 dir=in}
L 4 -150 -210 -130 -210 {}
T {therm2} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=therm1 dir=in}
L 4 -150 -190 -130 -190 {}
T {therm1} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=therm0 dir=in}
L 4 -150 -170 -130 -170 {}
T {therm0} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=p1 dir=in}
L 4 -150 -150 -130 -150 {}
T {p1} -125 -154 0 0 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=dp2 dir=out}
L 4 130 -190 150 -190 {}
T {dp2} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=dp2_b dir=out}
L 4 130 -170 150 -170 {}
T {dp2_b} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=dp1 dir=out}
L 4 130 -150 150 -150 {}
T {dp1} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=dp1_b dir=out}
L 4 130 -130 150 -130 {}
T {dp1_b} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=dz dir=out}
L 4 130 -110 150 -110 {}
T {dz} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=dz_b dir=out}
L 4 130 -90 150 -90 {}
T {dz_b} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=dm1 dir=out}
L 4 130 -70 150 -70 {}
T {dm1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=dm1_b dir=out}
L 4 130 -50 150 -50 {}
T {dm1_b} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=dm2 dir=out}
L 4 130 -30 150 -30 {}
T {dm2} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=dm2_b dir=out}
L 4 130 -10 150 -10 {}
T {dm2_b} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=uap dir=out}
L 4 130 10 150 10 {}
T {uap} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=uap_b dir=out}
L 4 130 30 150 30 {}
T {uap_b} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=uaz dir=out}
L 4 130 50 150 50 {}
T {uaz} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=uaz_b dir=out}
L 4 130 70 150 70 {}
T {uaz_b} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=uam dir=out}
L 4 130 90 150 90 {}
T {uam} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=uam_b dir=out}
L 4 130 110 150 110 {}
T {uam_b} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=ubp dir=out}
L 4 130 130 150 130 {}
T {ubp} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=ubp_b dir=out}
L 4 130 150 150 150 {}
T {ubp_b} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=ubz dir=out}
L 4 130 170 150 170 {}
T {ubz} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=ubz_b dir=out}
L 4 130 190 150 190 {}
T {ubz_b} 125 186 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=ubm dir=out}
L 4 130 210 150 210 {}
T {ubm} 125 206 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=ubm_b dir=out}
L 4 130 230 150 230 {}
T {ubm_b} 125 226 0 1 0.2 0.2 {}
