v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5b W=1 L=72.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r5m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vssa}
T {800 ns part of R5, shorted by M9 at
200 ns; lengths set so that the whole
chain peaks at 800 ns at code 3} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M9 W=40 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 lab=in}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=r5m}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=sel800_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vssa}
T {range switch, 0.13 to 0.2 k at ss
-20 C with the node at 1.3 to 1.45
V, so it sits inside R5a} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5a W=1 L=13.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=r5m}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=n5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vssa}
T {R5 at 200 ns, switch included: the
chain peaks at 200 ns at code 3} 740 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw_n5 value=20f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=n5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vssa}
T {about 170 um of met2 at 0.12 fF/um,
R5 and C5 bank to the pair gates} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C5f model=cap_mim_m3_1 W=36.02 L=36.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l13 lab=n5}
C {devices/lab_pin.sym} 0 430 0 0 {name=l14 lab=vssa}
T {0.72 Cu less the 0.27 pF already on
n5 (pair gates, wires, resistor), Cu
= 4 pF} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C5t0 model=cap_mim_m3_1 W=14.00 L=14.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l15 lab=n5}
C {devices/lab_pin.sym} 400 430 0 0 {name=l16 lab=p0}
T {0.1 Cu} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C5t1 model=cap_mim_m3_1 W=19.88 L=19.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l17 lab=n5}
C {devices/lab_pin.sym} 800 430 0 0 {name=l18 lab=p1}
T {0.2 Cu} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C5t2 model=cap_mim_m3_1 W=28.18 L=28.18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l19 lab=n5}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l20 lab=p2}
T {0.4 Cu} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l21 lab=p0}
C {devices/lab_pin.sym} 420 830 0 1 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 380 800 0 0 {name=l23 lab=t0}
C {devices/lab_pin.sym} 420 800 0 1 {name=l24 lab=vssa}
T {0.6 k on, 0.2 ns with C5t0, small
drain when off} 340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=M11 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l25 lab=p1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 780 800 0 0 {name=l27 lab=t1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l28 lab=vssa}
T {twice M10 for twice the plate} 740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M12 W=16 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l29 lab=p2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l31 lab=t2}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l32 lab=vssa}
T {four times M10 for four times the
plate} 1140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M1a W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l34 lab=c1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l35 lab=n5}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l36 lab=tail}
T {pfet pair, 100 uA and 1.8 mS a side,
lower 1/f and thermal noise than
nfet. L of 0.5 keeps the gate near
0.2 pF (0.7 pF above the loop
bandwidth)} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M1b W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l38 lab=c1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l39 lab=n5}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l40 lab=tail}
T {second half of the n5 side, own
mismatch draw} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=M2a W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l42 lab=cd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l43 lab=inv}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l44 lab=tail}
T {matches M1a} 2540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=M2b W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l46 lab=cd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l47 lab=inv}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l48 lab=tail}
T {matches M1b} 2940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=M17 W=800 L=1 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l49 lab=c1}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l50 lab=x1}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l51 lab=ibn}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l52 lab=tail}
T {cascode on ibn holds both pair
drains at the same voltage, so the
pair adds no systematic offset} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 0 0 0 {name=M18 W=800 L=1 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l53 lab=cd}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l54 lab=xd}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l55 lab=ibn}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l56 lab=tail}
T {matches M17} 3740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M3 W=160 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l57 lab=xd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l58 lab=s3}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l59 lab=xd}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l60 lab=vssa}
T {degenerated mirror, its noise
current is close to 4kT/Rs} 1740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=M4 W=160 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l61 lab=x1}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l62 lab=s4}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l63 lab=xd}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l64 lab=vssa}
T {matches M3} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=Rs3 W=2 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l65 lab=s3}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l67 lab=vssa}
T {4.2 k, 0.42 V drop} 2540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 400 0 0 {name=Rs4 W=2 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l68 lab=s4}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l70 lab=vssa}
T {matches Rs3} 2940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=M5 W=480 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l72 lab=vssa}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l73 lab=x1}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l74 lab=vssa}
T {3.3 mS at 200 uA keeps the output
pole far above the loop crossover} 3340 450 0 0 0.2 0.2 {}
T {M6a to M6s: 19 units, 200 uA, each its own instance so that each draws its own mismatch} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 400 0 0 {name=Cab model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 370 0 0 {name=l79 lab=x1}
C {devices/lab_pin.sym} 4200 430 0 0 {name=l80 lab=g6}
T {4 pF couples x1 to the M6 gate, so
M6 sources extra current on fast
rising edges (class AB)} 4140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 400 0 0 {name=M19a W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 370 0 1 {name=l81 lab=pb}
C {devices/lab_pin.sym} 4620 430 0 1 {name=l82 lab=r1}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 4620 400 0 1 {name=l84 lab=pb}
T {triode pfets, about 1 Mohm, bias the
M6 gate from pb. Corner 24 to 44
kHz, far above the dominant pole.
From pb, not pbf, so Cab cannot pull
the filtered line at power-up} 4540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5000 400 0 0 {name=M19b W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 370 0 1 {name=l85 lab=r1}
C {devices/lab_pin.sym} 5020 430 0 1 {name=l86 lab=g6}
C {devices/lab_pin.sym} 4980 400 0 0 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 5020 400 0 1 {name=l88 lab=pb}
T {matches M19a} 4940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=Rz W=4 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l89 lab=x1}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l90 lab=xz}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l91 lab=vssa}
T {270 ohm, about 1/gm of M5, cancels
the Miller zero} 1740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=Cc1 model=cap_mim_m3_1 W=75 L=75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l92 lab=xz}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l93 lab=out}
T {11.3 pF, 8 MHz closed loop at 200 ns} 2140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 800 0 0 {name=M15 W=80 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l94 lab=x1}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l95 lab=xs}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l96 lab=sel800}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l97 lab=vssa}
T {adds Cc2 at 800 ns. x1 sits near
0.85 V, so a single nfet has 2 V of
drive and little resistance} 2540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=Cc2 model=cap_mim_m3_1 W=131.5 L=131.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l98 lab=xs}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l99 lab=out}
T {34.7 pF more, 2 MHz closed loop at
800 ns} 2940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 800 0 0 {name=Cx model=cap_mim_m3_1 W=150 L=150 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 770 0 0 {name=l100 lab=out}
C {devices/lab_pin.sym} 3400 830 0 0 {name=l101 lab=po}
T {45 pF on out at 800 ns. It cuts the
output-stage noise that the loop
cannot suppress above 2 MHz} 3340 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 800 0 0 {name=M16 W=400 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l102 lab=po}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l104 lab=sel800}
C {devices/lab_pin.sym} 3820 800 0 1 {name=l105 lab=vssa}
T {grounds the Cx plate at 800 ns} 3740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M8 W=96 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l106 lab=ibn}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l108 lab=ibn}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l109 lab=vssa}
T {ibn sink, wide so the cascode gates
sit low enough for the pair at ss
-20 C} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1200 0 0 {name=M14 W=96 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l110 lab=pb}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l112 lab=ibn}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l113 lab=vssa}
T {ibn into the pfet diode} 2140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1200 0 0 {name=M13 W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l115 lab=pb}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l116 lab=pb}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l117 lab=vdda}
T {pfet unit, 10 uA} 2540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1200 0 0 {name=M20a W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l118 lab=pb}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l119 lab=f1}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l120 lab=vssa}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l121 lab=pbf}
T {triode pfets with Cbf filter the
pfet gate line, corner 19 to 36 kHz} 2940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 1200 0 0 {name=M20b W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 1170 0 1 {name=l122 lab=f1}
C {devices/lab_pin.sym} 3420 1230 0 1 {name=l123 lab=pbf}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l124 lab=vssa}
C {devices/lab_pin.sym} 3420 1200 0 1 {name=l125 lab=pbf}
T {matches M20a} 3340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1200 0 0 {name=Cbf model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1170 0 0 {name=l126 lab=pbf}
C {devices/lab_pin.sym} 3800 1230 0 0 {name=l127 lab=vdda}
T {5 pF} 3740 1250 0 0 0.2 0.2 {}
T {M7a to M7t: 20 units, 200 uA tail, each its own instance} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 0 0 0 {name=R1 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l132 lab=fb}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l133 lab=d1}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l134 lab=vssa}
T {divider units of 2.3 k, 9.2 k in
all. Parallel 2.3 k gives 6.2
nV/rtHz and 49 uA into the reference follower at 0.45
V} 5740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 400 0 0 {name=R2 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 370 0 0 {name=l135 lab=d1}
C {devices/lab_pin.sym} 5800 430 0 0 {name=l136 lab=inv}
C {devices/lab_pin.sym} 5780 400 0 0 {name=l137 lab=vssa}
T {matches R1} 5740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 800 0 0 {name=R3 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 770 0 0 {name=l138 lab=inv}
C {devices/lab_pin.sym} 5800 830 0 0 {name=l139 lab=d2}
C {devices/lab_pin.sym} 5780 800 0 0 {name=l140 lab=vssa}
T {matches R1} 5740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 1200 0 0 {name=R4 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5800 1170 0 0 {name=l141 lab=d2}
C {devices/lab_pin.sym} 5800 1230 0 0 {name=l142 lab=vref}
C {devices/lab_pin.sym} 5780 1200 0 0 {name=l143 lab=vssa}
T {matches R1, gain of 2 from the ratio} 5740 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1600 0 0 {name=Cw_x1 value=40f m=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l144 lab=x1}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l145 lab=vssa}
T {about 330 um of met1 at 0.12 fF/um,
M4 drain to M5 gate, Rz, M15 and Cab} 1740 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1600 0 0 {name=Cw_inv value=20f m=1}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l146 lab=inv}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l147 lab=vssa}
T {about 170 um of met1 at 0.12 fF/um,
divider tap to the M2 gates} 2140 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 1600 0 0 {name=Cw_out value=0.5p m=1}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l148 lab=out}
C {devices/lab_pin.sym} 2600 1630 0 0 {name=l149 lab=vssa}
T {bottom plates of Cc1 and Cc2 (23000
um2 of m3 at 0.02 fF/um2) and 400 um
of met2 to the pin} 2540 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1600 0 0 {name=Cw_tail value=30f m=1}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l150 lab=tail}
C {devices/lab_pin.sym} 3000 1630 0 0 {name=l151 lab=vssa}
T {about 250 um of met1 at 0.12 fF/um
across the pair} 2940 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 1600 0 0 {name=Cw_po value=0.45p m=1}
C {devices/lab_pin.sym} 3400 1570 0 0 {name=l152 lab=po}
C {devices/lab_pin.sym} 3400 1630 0 0 {name=l153 lab=vssa}
T {bottom plate of Cx, 22500 um2 of m3
at 0.02 fF/um2} 3340 1650 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -500 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} -500 -280 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -500 -240 0 0 {name=p5 lab=sel800}
C {devices/ipin.sym} -500 -200 0 0 {name=p6 lab=sel800_b}
C {devices/ipin.sym} -500 -160 0 0 {name=p7 lab=t0}
C {devices/ipin.sym} -500 -120 0 0 {name=p8 lab=t0_b}
C {devices/ipin.sym} -500 -80 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} -500 -40 0 0 {name=p10 lab=t1_b}
C {devices/ipin.sym} -500 0 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -500 40 0 0 {name=p12 lab=t2_b}
C {devices/iopin.sym} -500 80 0 0 {name=p13 lab=ibn}
C {devices/iopin.sym} -500 120 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -500 160 0 0 {name=p15 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=M6a W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l1000 lab=vdda}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l1001 lab=out}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l1002 lab=g6}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l1003 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=M6b W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l1004 lab=vdda}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l1005 lab=out}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l1006 lab=g6}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l1007 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=M6c W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l1008 lab=vdda}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l1009 lab=out}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l1010 lab=g6}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l1011 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=M6d W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l1012 lab=vdda}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l1013 lab=out}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l1014 lab=g6}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l1015 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=M6e W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l1016 lab=vdda}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l1017 lab=out}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l1018 lab=g6}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l1019 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1800 0 0 {name=M6f W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l1020 lab=vdda}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l1021 lab=out}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l1022 lab=g6}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l1023 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=M6g W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l1024 lab=vdda}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l1025 lab=out}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l1026 lab=g6}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l1027 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1800 0 0 {name=M6h W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l1028 lab=vdda}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l1029 lab=out}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l1030 lab=g6}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l1031 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1800 0 0 {name=M6i W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l1032 lab=vdda}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l1033 lab=out}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l1034 lab=g6}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l1035 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=M6j W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l1036 lab=vdda}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l1037 lab=out}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l1038 lab=g6}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l1039 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=M6k W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l1040 lab=vdda}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l1041 lab=out}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l1042 lab=g6}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l1043 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1800 0 0 {name=M6l W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1770 0 1 {name=l1044 lab=vdda}
C {devices/lab_pin.sym} 2220 1830 0 1 {name=l1045 lab=out}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l1046 lab=g6}
C {devices/lab_pin.sym} 2220 1800 0 1 {name=l1047 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=M6m W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l1048 lab=vdda}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l1049 lab=out}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l1050 lab=g6}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l1051 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1800 0 0 {name=M6n W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1770 0 1 {name=l1052 lab=vdda}
C {devices/lab_pin.sym} 2620 1830 0 1 {name=l1053 lab=out}
C {devices/lab_pin.sym} 2580 1800 0 0 {name=l1054 lab=g6}
C {devices/lab_pin.sym} 2620 1800 0 1 {name=l1055 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1800 0 0 {name=M6o W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l1056 lab=vdda}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l1057 lab=out}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l1058 lab=g6}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l1059 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1800 0 0 {name=M6p W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1770 0 1 {name=l1060 lab=vdda}
C {devices/lab_pin.sym} 3020 1830 0 1 {name=l1061 lab=out}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l1062 lab=g6}
C {devices/lab_pin.sym} 3020 1800 0 1 {name=l1063 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1800 0 0 {name=M6q W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1770 0 1 {name=l1064 lab=vdda}
C {devices/lab_pin.sym} 3220 1830 0 1 {name=l1065 lab=out}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l1066 lab=g6}
C {devices/lab_pin.sym} 3220 1800 0 1 {name=l1067 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 1800 0 0 {name=M6r W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 1770 0 1 {name=l1068 lab=vdda}
C {devices/lab_pin.sym} 3420 1830 0 1 {name=l1069 lab=out}
C {devices/lab_pin.sym} 3380 1800 0 0 {name=l1070 lab=g6}
C {devices/lab_pin.sym} 3420 1800 0 1 {name=l1071 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1800 0 0 {name=M6s W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1770 0 1 {name=l1072 lab=vdda}
C {devices/lab_pin.sym} 3620 1830 0 1 {name=l1073 lab=out}
C {devices/lab_pin.sym} 3580 1800 0 0 {name=l1074 lab=g6}
C {devices/lab_pin.sym} 3620 1800 0 1 {name=l1075 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=M7a W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l1076 lab=vdda}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l1077 lab=tail}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l1078 lab=pbf}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l1079 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2200 0 0 {name=M7b W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l1080 lab=vdda}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l1081 lab=tail}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l1082 lab=pbf}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l1083 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2200 0 0 {name=M7c W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l1084 lab=vdda}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l1085 lab=tail}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l1086 lab=pbf}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l1087 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2200 0 0 {name=M7d W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l1088 lab=vdda}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l1089 lab=tail}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l1090 lab=pbf}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l1091 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2200 0 0 {name=M7e W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l1092 lab=vdda}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l1093 lab=tail}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l1094 lab=pbf}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l1095 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2200 0 0 {name=M7f W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l1096 lab=vdda}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l1097 lab=tail}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l1098 lab=pbf}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l1099 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2200 0 0 {name=M7g W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l1100 lab=vdda}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l1101 lab=tail}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l1102 lab=pbf}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l1103 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2200 0 0 {name=M7h W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l1104 lab=vdda}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l1105 lab=tail}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l1106 lab=pbf}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l1107 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2200 0 0 {name=M7i W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l1108 lab=vdda}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l1109 lab=tail}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l1110 lab=pbf}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l1111 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2200 0 0 {name=M7j W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l1112 lab=vdda}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l1113 lab=tail}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l1114 lab=pbf}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l1115 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2200 0 0 {name=M7k W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2170 0 1 {name=l1116 lab=vdda}
C {devices/lab_pin.sym} 2020 2230 0 1 {name=l1117 lab=tail}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l1118 lab=pbf}
C {devices/lab_pin.sym} 2020 2200 0 1 {name=l1119 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2200 0 0 {name=M7l W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 2170 0 1 {name=l1120 lab=vdda}
C {devices/lab_pin.sym} 2220 2230 0 1 {name=l1121 lab=tail}
C {devices/lab_pin.sym} 2180 2200 0 0 {name=l1122 lab=pbf}
C {devices/lab_pin.sym} 2220 2200 0 1 {name=l1123 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2200 0 0 {name=M7m W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2170 0 1 {name=l1124 lab=vdda}
C {devices/lab_pin.sym} 2420 2230 0 1 {name=l1125 lab=tail}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l1126 lab=pbf}
C {devices/lab_pin.sym} 2420 2200 0 1 {name=l1127 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2200 0 0 {name=M7n W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 2170 0 1 {name=l1128 lab=vdda}
C {devices/lab_pin.sym} 2620 2230 0 1 {name=l1129 lab=tail}
C {devices/lab_pin.sym} 2580 2200 0 0 {name=l1130 lab=pbf}
C {devices/lab_pin.sym} 2620 2200 0 1 {name=l1131 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2200 0 0 {name=M7o W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 2170 0 1 {name=l1132 lab=vdda}
C {devices/lab_pin.sym} 2820 2230 0 1 {name=l1133 lab=tail}
C {devices/lab_pin.sym} 2780 2200 0 0 {name=l1134 lab=pbf}
C {devices/lab_pin.sym} 2820 2200 0 1 {name=l1135 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2200 0 0 {name=M7p W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 2170 0 1 {name=l1136 lab=vdda}
C {devices/lab_pin.sym} 3020 2230 0 1 {name=l1137 lab=tail}
C {devices/lab_pin.sym} 2980 2200 0 0 {name=l1138 lab=pbf}
C {devices/lab_pin.sym} 3020 2200 0 1 {name=l1139 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2200 0 0 {name=M7q W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 2170 0 1 {name=l1140 lab=vdda}
C {devices/lab_pin.sym} 3220 2230 0 1 {name=l1141 lab=tail}
C {devices/lab_pin.sym} 3180 2200 0 0 {name=l1142 lab=pbf}
C {devices/lab_pin.sym} 3220 2200 0 1 {name=l1143 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2200 0 0 {name=M7r W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 2170 0 1 {name=l1144 lab=vdda}
C {devices/lab_pin.sym} 3420 2230 0 1 {name=l1145 lab=tail}
C {devices/lab_pin.sym} 3380 2200 0 0 {name=l1146 lab=pbf}
C {devices/lab_pin.sym} 3420 2200 0 1 {name=l1147 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 2200 0 0 {name=M7s W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 2170 0 1 {name=l1148 lab=vdda}
C {devices/lab_pin.sym} 3620 2230 0 1 {name=l1149 lab=tail}
C {devices/lab_pin.sym} 3580 2200 0 0 {name=l1150 lab=pbf}
C {devices/lab_pin.sym} 3620 2200 0 1 {name=l1151 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 2200 0 0 {name=M7t W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 2170 0 1 {name=l1152 lab=vdda}
C {devices/lab_pin.sym} 3820 2230 0 1 {name=l1153 lab=tail}
C {devices/lab_pin.sym} 3780 2200 0 0 {name=l1154 lab=pbf}
C {devices/lab_pin.sym} 3820 2200 0 1 {name=l1155 lab=vdda}
