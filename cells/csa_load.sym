v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 300 -130 300 -130 -20 {}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
L 7 130 0 150 0 {}
T {itail} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=itail dir=inout}
L 7 130 20 150 20 {}
T {isink} 125 16 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=isink dir=inout}
L 7 130 40 150 40 {}
T {icn} 125 36 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=icn dir=inout}
L 7 130 60 150 60 {}
T {icp} 125 56 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=icp dir=inout}
L 7 130 80 150 80 {}
T {tail} 125 76 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=tail dir=inout}
L 7 130 100 150 100 {}
T {f1} 125 96 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=f1 dir=inout}
L 7 130 120 150 120 {}
T {f2} 125 116 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=f2 dir=inout}
L 7 130 140 150 140 {}
T {o2} 125 136 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=o2 dir=inout}
L 7 130 160 150 160 {}
T {p1} 125 156 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=p1 dir=inout}
L 7 130 180 150 180 {}
T {p2} 125 176 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=p2 dir=inout}
L 7 130 200 150 200 {}
T {vbnc} 125 196 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=vbnc dir=out}
L 7 130 220 150 220 {}
T {vbpc} 125 216 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=vbpc dir=out}
L 7 130 240 150 240 {}
T {vdda} 125 236 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=vdda dir=inout}
L 7 130 260 150 260 {}
T {vssa} 125 256 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=vssa dir=inout}
