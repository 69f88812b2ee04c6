v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 280 -130 280 -130 -20 {}
T {@symname} -60 285 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
L 7 130 0 150 0 {}
T {ibias} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ibias dir=inout}
L 7 -150 0 -130 0 {}
T {vref} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vref dir=in}
L 7 130 20 150 20 {}
T {vgf} 125 16 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vgf dir=inout}
L 7 130 40 150 40 {}
T {itail} 125 36 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=itail dir=inout}
L 7 130 60 150 60 {}
T {isink} 125 56 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=isink dir=inout}
L 7 130 80 150 80 {}
T {icn} 125 76 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=icn dir=inout}
L 7 130 100 150 100 {}
T {icp} 125 96 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=icp dir=inout}
L 7 130 120 150 120 {}
T {ibn_pz} 125 116 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=ibn_pz dir=inout}
L 7 130 140 150 140 {}
T {ibn_sk1} 125 136 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=ibn_sk1 dir=inout}
L 7 130 160 150 160 {}
T {ibn_sk2} 125 156 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=ibn_sk2 dir=inout}
L 7 130 180 150 180 {}
T {ibn_buf} 125 176 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=ibn_buf dir=inout}
L 7 130 200 150 200 {}
T {vdda} 125 196 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=vdda dir=inout}
L 7 130 220 150 220 {}
T {vssa} 125 216 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=vssa dir=inout}
L 7 130 240 150 240 {}
T {vgf_hold} 125 236 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=vgf_hold dir=inout}
L 7 130 260 150 260 {}
T {ibn_ref} 125 256 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=ibn_ref dir=inout}
