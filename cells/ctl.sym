v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 220 -130 220 -130 -20 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
T {range} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=range dir=in}
L 7 -150 20 -130 20 {}
T {trim2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=trim2 dir=in}
L 7 -150 40 -130 40 {}
T {trim1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=trim1 dir=in}
L 7 -150 60 -130 60 {}
T {trim0} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=trim0 dir=in}
L 7 130 0 150 0 {}
T {sel800} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=sel800 dir=out}
L 7 130 20 150 20 {}
T {sel800_b} 125 16 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=sel800_b dir=out}
L 7 130 40 150 40 {}
T {t2} 125 36 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=t2 dir=out}
L 7 130 60 150 60 {}
T {t2_b} 125 56 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=t2_b dir=out}
L 7 130 80 150 80 {}
T {t1} 125 76 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=t1 dir=out}
L 7 130 100 150 100 {}
T {t1_b} 125 96 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=t1_b dir=out}
L 7 130 120 150 120 {}
T {t0} 125 116 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=t0 dir=out}
L 7 130 140 150 140 {}
T {t0_b} 125 136 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=t0_b dir=out}
L 7 130 160 150 160 {}
T {vdda} 125 156 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=vdda dir=inout}
L 7 130 180 150 180 {}
T {vssa} 125 176 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=vssa dir=inout}
