v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=in dir=in}
L 4 -150 -120 -130 -120 {}
T {in} -125 -126 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=out dir=out}
L 4 130 -120 150 -120 {}
T {out} 125 -126 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=fb dir=in}
L 4 -150 -100 -130 -100 {}
T {fb} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vref dir=inout}
L 4 -150 -80 -130 -80 {}
T {vref} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=sel800 dir=in}
L 4 -150 -40 -130 -40 {}
T {sel800} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=sel800_b dir=in}
L 4 -150 -20 -130 -20 {}
T {sel800_b} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=t0 dir=in}
L 4 -150 0 -130 0 {}
T {t0} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=t0_b dir=in}
L 4 -150 20 -130 20 {}
T {t0_b} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=t1 dir=in}
L 4 -150 40 -130 40 {}
T {t1} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=t1_b dir=in}
L 4 -150 60 -130 60 {}
T {t1_b} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=t2 dir=in}
L 4 -150 80 -130 80 {}
T {t2} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=t2_b dir=in}
L 4 -150 100 -130 100 {}
T {t2_b} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=ibn dir=inout}
L 4 -150 140 -130 140 {}
T {ibn} -125 134 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdda dir=inout}
L 4 0 -180 0 -160 {}
T {vdda} -15 -155 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vssa dir=inout}
L 4 0 160 0 180 {}
T {vssa} -15 138 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
