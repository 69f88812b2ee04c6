v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 80 -130 80 -130 -20 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
T {in} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=in dir=in}
L 7 -150 20 -130 20 {}
T {ibn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=ibn dir=inout}
L 7 130 0 150 0 {}
T {out} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out}
L 7 130 20 150 20 {}
T {fb} 125 16 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=fb dir=inout}
L 7 130 40 150 40 {}
T {vdda} 125 36 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vdda dir=inout}
L 7 130 60 150 60 {}
T {vssa} 125 56 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vssa dir=inout}
