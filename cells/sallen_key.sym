v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in dir=in}
T {in} -95 -106 0 0 0.2 0.2 {}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=out dir=out}
T {out} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=fb dir=in}
T {fb} 95 -66 0 1 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sel800 dir=in}
T {sel800} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sel800_b dir=in}
T {sel800_b} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=t0 dir=in}
T {t0} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=t0_b dir=in}
T {t0_b} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t1 dir=in}
T {t1} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t1_b dir=in}
T {t1_b} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t2 dir=in}
T {t2} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t2_b dir=in}
T {t2_b} -95 74 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=ibn dir=in}
T {ibn} -95 104 0 0 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
T {vdda} 0 -136 0 0 0.2 0.2 {hcenter=true}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
T {vssa} 0 122 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -160 0 0 0.2 0.2 {}
