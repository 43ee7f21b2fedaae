v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 130 -150 130 150 {}
L 4 130 150 -130 150 {}
L 4 -130 150 -130 -150 {}
L 4 -160 -120 -130 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=inp dir=in}
T {inp} -125 -126 0 0 0.2 0.2 {}
L 4 -160 -100 -130 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inn dir=in}
T {inn} -125 -106 0 0 0.2 0.2 {}
L 4 130 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=outp dir=out}
T {outp} 125 -26 0 1 0.2 0.2 {}
L 4 130 20 160 20 {}
B 5 157.5 17.5 162.5 22.5 {name=outn dir=out}
T {outn} 125 14 0 1 0.2 0.2 {}
L 4 -160 -80 -130 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vocm dir=in}
T {vocm} -125 -86 0 0 0.2 0.2 {}
L 4 -160 -60 -130 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=en dir=in}
T {en} -125 -66 0 0 0.2 0.2 {}
L 4 -160 -40 -130 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=g0 dir=in}
T {g0} -125 -46 0 0 0.2 0.2 {}
L 4 -160 -20 -130 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=g1 dir=in}
T {g1} -125 -26 0 0 0.2 0.2 {}
L 4 -160 0 -130 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=g2 dir=in}
T {g2} -125 -6 0 0 0.2 0.2 {}
L 4 -160 20 -130 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=g3 dir=in}
T {g3} -125 14 0 0 0.2 0.2 {}
L 4 -160 40 -130 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=g4 dir=in}
T {g4} -125 34 0 0 0.2 0.2 {}
L 4 -160 60 -130 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=g5 dir=in}
T {g5} -125 54 0 0 0.2 0.2 {}
L 4 -160 80 -130 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=g6 dir=in}
T {g6} -125 74 0 0 0.2 0.2 {}
L 4 -160 100 -130 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=g7 dir=in}
T {g7} -125 94 0 0 0.2 0.2 {}
L 4 -160 120 -130 120 {}
B 5 -162.5 117.5 -157.5 122.5 {name=g8 dir=in}
T {g8} -125 114 0 0 0.2 0.2 {}
L 4 0 -180 0 -150 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
T {vdd} 5 -145 0 0 0.2 0.2 {}
L 4 0 150 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {vss} 5 133 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -175 0 0 0.2 0.2 {}
