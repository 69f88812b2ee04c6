v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5b W=1 L=88.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r5m}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vssa}
T {800 ns part of R5, shorted by M9 at
200 ns} -60 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5a W=1 L=22.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l8 lab=r5m}
C {devices/lab_pin.sym} 800 30 0 0 {name=l9 lab=n5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vssa}
T {R5 at 200 ns, switch included, 31 ns
at code 3} 740 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Cw_n5 value=20f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=n5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vssa}
T {about 170 um of met2 at 0.12 fF/um,
R5 and C5 bank to the M1 gate} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C5f model=cap_mim_m3_1 W=37.33 L=37.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l13 lab=n5}
C {devices/lab_pin.sym} 0 430 0 0 {name=l14 lab=vssa}
T {0.77 Cu less the 0.27 pF already on
n5 (M1 gate, wires, resistor), Cu =
4 pF} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C5t0 model=cap_mim_m3_1 W=12.73 L=12.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l15 lab=n5}
C {devices/lab_pin.sym} 400 430 0 0 {name=l16 lab=p0}
T {0.083 Cu} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C5t1 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l17 lab=n5}
C {devices/lab_pin.sym} 800 430 0 0 {name=l18 lab=p1}
T {0.166 Cu} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C5t2 model=cap_mim_m3_1 W=25.62 L=25.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l19 lab=n5}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l20 lab=p2}
T {0.332 Cu} 1140 450 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M3 W=16 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l34 lab=xd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l35 lab=xd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l36 lab=vdda}
T {L of 2 for low gm, so the load adds
little noise} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M4 W=16 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l38 lab=x1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l39 lab=xd}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l40 lab=vdda}
T {matches M3} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=M5 W=160 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l43 lab=x1}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdda}
T {gm 2.8 mS at 0.25 mA keeps the
output pole well above the 15 MHz
crossover with 6 pF} 2940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M2 W=200 L=1 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l45 lab=xd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l47 lab=inv}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l48 lab=vssa}
T {gm 1.2 mS at 65 uA, 4.3 nV/rtHz
white each, 200 um2 of gate puts the
flicker corner below 1 MHz} 1740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=M1 W=200 L=1 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l49 lab=x1}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l51 lab=n5}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l52 lab=vssa}
T {matches M2, wide to keep the tail
above 0.25 V at ss -20 C} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=Rz W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l54 lab=xz}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l55 lab=vssa}
T {1.7 k moves the Miller zero into the
left half plane} 2540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 400 0 0 {name=Cc model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 370 0 0 {name=l56 lab=xz}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l57 lab=out}
T {2.3 pF sets the loop crossover near
15 MHz with the gain of 4} 2840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=M8 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l58 lab=ibn}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l60 lab=ibn}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l61 lab=vssa}
T {mirror unit, 10 uA} 1740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 800 0 0 {name=M7 W=8 L=1 nf=1 mult=14 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l62 lab=tail}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l64 lab=ibn}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l65 lab=vssa}
T {14 units, about 130 uA tail, Vds
0.28 V at ss -20 C} 2140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 800 0 0 {name=M6 W=8 L=1 nf=1 mult=25 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l66 lab=out}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l68 lab=ibn}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l69 lab=vssa}
T {25 units, 250 uA output sink} 2940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R1 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l70 lab=fb}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l71 lab=d1}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l72 lab=vssa}
T {divider units of 25 k, 100 k in all,
4.5 uA into vref at full scale} 3540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 400 0 0 {name=R2 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l73 lab=d1}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l74 lab=d2}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l75 lab=vssa}
T {matches R1} 3540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 800 0 0 {name=R3 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 770 0 0 {name=l76 lab=d2}
C {devices/lab_pin.sym} 3600 830 0 0 {name=l77 lab=inv}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l78 lab=vssa}
T {matches R1} 3540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1200 0 0 {name=R4 W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l79 lab=inv}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l80 lab=vref}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l81 lab=vssa}
T {matches R1, gain of 4 from the ratio} 3540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 400 0 0 {name=Cff model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 370 0 0 {name=l82 lab=inv}
C {devices/lab_pin.sym} 4000 430 0 0 {name=l83 lab=fb}
T {0.13 pF, a third of the M2 gate
node, cancels the divider pole} 3940 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_x1 value=30f m=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l84 lab=x1}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l85 lab=vssa}
T {about 250 um of met1 at 0.12 fF/um,
M4 drain to M5 gate and Rz} 1740 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1200 0 0 {name=Cw_inv value=20f m=1}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l86 lab=inv}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l87 lab=vssa}
T {about 170 um of met1 at 0.12 fF/um,
divider tap to the M2 gate} 2140 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1200 0 0 {name=Cw_out value=50f m=1}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l88 lab=out}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l89 lab=vssa}
T {about 400 um of met2 at 0.12 fF/um,
out to the pin and the sampling
switch} 2940 1250 0 0 0.2 0.2 {}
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
