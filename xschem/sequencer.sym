v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -262 0 0 0.2 0.2 {}
P 4 5 130 -250 -130 -250 -130 250 130 250 130 -250 {}
B 5 147.5 -242.5 152.5 -237.5 {name=vccd dir=inout}
L 7 130 -240 150 -240 {}
T {vccd} 125 -244 0 1 0.2 0.2 {}
B 5 147.5 -222.5 152.5 -217.5 {name=vss dir=inout}
L 7 130 -220 150 -220 {}
T {vss} 125 -224 0 1 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=clk dir=in}
L 4 -150 -240 -130 -240 {}
T {clk} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=rst_n dir=in}
L 4 -150 -220 -130 -220 {}
T {rst_n} -125 -224 0 0 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=p1 dir=out}
L 4 130 -200 150 -200 {}
T {p1} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=p1_b dir=out}
L 4 130 -180 150 -180 {}
T {p1_b} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=p1e dir=out}
L 4 130 -160 150 -160 {}
T {p1e} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=p1e_b dir=out}
L 4 130 -140 150 -140 {}
T {p1e_b} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=p2 dir=out}
L 4 130 -120 150 -120 {}
T {p2} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=p2_b dir=out}
L 4 130 -100 150 -100 {}
T {p2_b} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=p2e dir=out}
L 4 130 -80 150 -80 {}
T {p2e} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=p2e_b dir=out}
L 4 130 -60 150 -60 {}
T {p2e_b} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=s2 dir=out}
L 4 130 -40 150 -40 {}
T {s2} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=s2_b dir=out}
L 4 130 -20 150 -20 {}
T {s2_b} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=s2e dir=out}
L 4 130 0 150 0 {}
T {s2e} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=s2e_b dir=out}
L 4 130 20 150 20 {}
T {s2e_b} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=s3 dir=out}
L 4 130 40 150 40 {}
T {s3} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=s3_b dir=out}
L 4 130 60 150 60 {}
T {s3_b} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=s3e dir=out}
L 4 130 80 150 80 {}
T {s3e} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=s3e_b dir=out}
L 4 130 100 150 100 {}
T {s3e_b} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=sh dir=out}
L 4 130 120 150 120 {}
T {sh} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=sh_b dir=out}
L 4 130 140 150 140 {}
T {sh_b} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=lat dir=out}
L 4 130 160 150 160 {}
T {lat} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=lat_b dir=out}
L 4 130 180 150 180 {}
T {lat_b} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=rst dir=out}
L 4 130 200 150 200 {}
T {rst} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=rst_b dir=out}
L 4 130 220 150 220 {}
T {rst_b} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=fs_clk dir=out}
L 4 130 240 150 240 {}
T {fs_clk} 125 236 0 1 0.2 0.2 {}
