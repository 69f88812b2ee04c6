v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=sel800}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=sel800_b}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=t0_b}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=t1_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=t2_b}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=ibn}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vdda}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vssa}
T {range bank} -60 -520 0 0 0.4 0.4 {}
T {trim bank} -60 -170 0 0 0.4 0.4 {}
T {shaper amplifier} 4140 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1B W=2 L=57.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=r1tap}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=vssa}
T {800 ns part, 8.4 kohm} -60 -350 0 0 0.2 0.2 {}
T {W = 2 for width tolerance} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MR1N W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l4 lab=in}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 lab=sel800_b}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l6 lab=r1tap}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l7 lab=vssa}
T {nfet half of the range TG} 240 -350 0 0 0.2 0.2 {}
T {100/340 split keeps Ron} 240 -330 0 0 0.2 0.2 {}
T {flat from 1.25 to 2.0 V} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MR1P W=340 L=0.5 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l8 lab=in}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=sel800}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l10 lab=r1tap}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l11 lab=vdda}
T {wide: conducts 1.5 to 2.0 V} 540 -350 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 -330 0 0 0.2 0.2 {}
T {TG 42 ohm tt, 80 max} 540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=R1A W=2 L=10.74 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l12 lab=r1tap}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 lab=vssa}
T {200 ns part, 1.65 kohm} 840 -350 0 0 0.2 0.2 {}
T {plus 42 ohm switch:} 840 -330 0 0 0.2 0.2 {}
T {chain peaks at 200 ns, code 3} 840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R2B W=2 L=57.54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l16 lab=r2tap}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l17 lab=vssa}
T {800 ns part, 8.4 kohm} 1140 -350 0 0 0.2 0.2 {}
T {on the mid side: switch} 1140 -330 0 0 0.2 0.2 {}
T {cap lands on mid} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MR2N W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l18 lab=mid}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l19 lab=sel800_b}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l20 lab=r2tap}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l21 lab=vssa}
T {same as MR1N} 1440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MR2P W=340 L=0.5 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l22 lab=mid}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l23 lab=sel800}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l24 lab=r2tap}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l25 lab=vdda}
T {same as MR1P} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -400 0 0 {name=R2A W=2 L=10.74 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l26 lab=r2tap}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l27 lab=plus}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l28 lab=vssa}
T {200 ns part, 1.65 kohm} 2040 -350 0 0 0.2 0.2 {}
T {plus 42 ohm switch} 2040 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=C1F1 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l29 lab=mid}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l30 lab=out}
T {0.72 Cu = 7.06 pF in four} -60 0 0 0 0.2 0.2 {}
T {less 0.48 pF of switch} -60 20 0 0 0.2 0.2 {}
T {and wire load on mid} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=C1F2 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l31 lab=mid}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l32 lab=out}
T {same as C1F1} 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -50 0 0 {name=C1F3 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l33 lab=mid}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l34 lab=out}
T {same as C1F1} 540 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -50 0 0 {name=C1F4 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l35 lab=mid}
C {devices/lab_pin.sym} 900 -20 0 1 {name=l36 lab=out}
T {same as C1F1} 840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -50 0 0 {name=C2F1 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l37 lab=plus}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l38 lab=vssa}
T {0.72 Cu = 7.06 pF in four} 1140 0 0 0 0.2 0.2 {}
T {less 1.24 pF on plus,} 1140 20 0 0 0.2 0.2 {}
T {mostly the M1 gate} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -50 0 0 {name=C2F2 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l39 lab=plus}
C {devices/lab_pin.sym} 1500 -20 0 1 {name=l40 lab=vssa}
T {same as C2F1} 1440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -50 0 0 {name=C2F3 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=l41 lab=plus}
C {devices/lab_pin.sym} 1800 -20 0 1 {name=l42 lab=vssa}
T {same as C2F1} 1740 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -50 0 0 {name=C2F4 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l43 lab=plus}
C {devices/lab_pin.sym} 2100 -20 0 1 {name=l44 lab=vssa}
T {same as C2F1} 2040 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -50 0 0 {name=Cw_mid value=40f m=1}
C {devices/lab_pin.sym} 2400 -80 0 1 {name=l45 lab=mid}
C {devices/lab_pin.sym} 2400 -20 0 1 {name=l46 lab=vssa}
T {400 um met2} 2340 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 2340 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -50 0 0 {name=Cw_out value=50f m=1}
C {devices/lab_pin.sym} 2700 -80 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 2700 -20 0 1 {name=l48 lab=vssa}
T {500 um met2} 2640 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 2640 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -50 0 0 {name=Cw_plus value=30f m=1}
C {devices/lab_pin.sym} 3000 -80 0 1 {name=l49 lab=plus}
C {devices/lab_pin.sym} 3000 -20 0 1 {name=l50 lab=vssa}
T {300 um met2} 2940 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 2940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1B0 model=cap_mim_m3_1 W=22.02 L=22.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l51 lab=mid}
C {devices/lab_pin.sym} 0 280 0 1 {name=l52 lab=c1_0}
T {0.1 Cu = 0.98 pF} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MC1N0 W=30 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 220 0 1 {name=l53 lab=c1_0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l54 lab=t0}
C {devices/lab_pin.sym} 320 280 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 320 250 0 1 {name=l56 lab=vssa}
T {TG scaled to its cap} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MC1P0 W=60 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 1 {name=l57 lab=c1_0}
C {devices/lab_pin.sym} 580 250 0 0 {name=l58 lab=t0_b}
C {devices/lab_pin.sym} 620 280 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 620 250 0 1 {name=l60 lab=vdda}
T {Ron C under 0.35 ns} 540 300 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=C2B0 model=cap_mim_m3_1 W=22.02 L=22.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 1 {name=l61 lab=plus}
C {devices/lab_pin.sym} 900 280 0 1 {name=l62 lab=c2_0}
T {0.1 Cu = 0.98 pF} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=MC2N0 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l63 lab=c2_0}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l64 lab=t0}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l66 lab=vssa}
T {Vgs = vdda:} 1140 300 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=C1B1 model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 520 0 1 {name=l67 lab=mid}
C {devices/lab_pin.sym} 0 580 0 1 {name=l68 lab=c1_1}
T {0.2 Cu = 1.96 pF} -60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 550 0 0 {name=MC1N1 W=60 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 520 0 1 {name=l69 lab=c1_1}
C {devices/lab_pin.sym} 280 550 0 0 {name=l70 lab=t1}
C {devices/lab_pin.sym} 320 580 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 320 550 0 1 {name=l72 lab=vssa}
T {TG scaled to its cap} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 550 0 0 {name=MC1P1 W=120 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 520 0 1 {name=l73 lab=c1_1}
C {devices/lab_pin.sym} 580 550 0 0 {name=l74 lab=t1_b}
C {devices/lab_pin.sym} 620 580 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 620 550 0 1 {name=l76 lab=vdda}
T {Ron C under 0.35 ns} 540 600 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 550 0 0 {name=C2B1 model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 520 0 1 {name=l77 lab=plus}
C {devices/lab_pin.sym} 900 580 0 1 {name=l78 lab=c2_1}
T {0.2 Cu = 1.96 pF} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 550 0 0 {name=MC2N1 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l79 lab=c2_1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l80 lab=t1}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l81 lab=vssa}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l82 lab=vssa}
T {Vgs = vdda:} 1140 600 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C1B2a model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 1 {name=l83 lab=mid}
C {devices/lab_pin.sym} 0 880 0 1 {name=l84 lab=c1_2}
T {0.4 Cu = 3.92 pF} -60 900 0 0 0.2 0.2 {}
T {as two C1B1 units} -60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 850 0 0 {name=C1B2b model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 820 0 1 {name=l85 lab=mid}
C {devices/lab_pin.sym} 300 880 0 1 {name=l86 lab=c1_2}
T {same as C1B2a} 240 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 850 0 0 {name=MC1N2 W=120 L=0.5 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 820 0 1 {name=l87 lab=c1_2}
C {devices/lab_pin.sym} 580 850 0 0 {name=l88 lab=t2}
C {devices/lab_pin.sym} 620 880 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 620 850 0 1 {name=l90 lab=vssa}
T {TG scaled to its cap} 540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 850 0 0 {name=MC1P2 W=240 L=0.5 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 820 0 1 {name=l91 lab=c1_2}
C {devices/lab_pin.sym} 880 850 0 0 {name=l92 lab=t2_b}
C {devices/lab_pin.sym} 920 880 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 920 850 0 1 {name=l94 lab=vdda}
T {Ron C under 0.35 ns} 840 900 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 850 0 0 {name=C2B2a model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 820 0 1 {name=l95 lab=plus}
C {devices/lab_pin.sym} 1200 880 0 1 {name=l96 lab=c2_2}
T {0.4 Cu = 3.92 pF} 1140 900 0 0 0.2 0.2 {}
T {as two C2B1 units} 1140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 850 0 0 {name=C2B2b model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l97 lab=plus}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l98 lab=c2_2}
T {same as C2B2a} 1440 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 850 0 0 {name=MC2N2 W=32 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l99 lab=c2_2}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l100 lab=t2}
C {devices/lab_pin.sym} 1820 880 0 1 {name=l101 lab=vssa}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l102 lab=vssa}
T {Vgs = vdda:} 1740 900 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -400 0 0 {name=M3 W=60 L=3 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -430 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l104 lab=load}
C {devices/lab_pin.sym} 4220 -370 0 1 {name=l105 lab=load}
C {devices/lab_pin.sym} 4220 -400 0 1 {name=l106 lab=vdda}
T {mirror load, 42.5 uA} 4140 -350 0 0 0.2 0.2 {}
T {long L, low gm: noise} 4140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -400 0 0 {name=M4 W=60.9 L=3 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 -430 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 4480 -400 0 0 {name=l108 lab=load}
C {devices/lab_pin.sym} 4520 -370 0 1 {name=l109 lab=drive}
C {devices/lab_pin.sym} 4520 -400 0 1 {name=l110 lab=vdda}
T {1.5 % wider than M3:} 4440 -350 0 0 0.2 0.2 {}
T {cancels the offset from} 4440 -330 0 0 0.2 0.2 {}
T {the drive-load Vds step} 4440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -400 0 0 {name=M5 W=160 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l112 lab=drive}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l114 lab=vdda}
T {wide, near weak inversion:} 4740 -350 0 0 0.2 0.2 {}
T {gm for the 0.6 kohm load} 4740 -330 0 0 0.2 0.2 {}
T {of the 200 ns range} 4740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -50 0 0 {name=M2 W=400 L=2 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -80 0 1 {name=l115 lab=load}
C {devices/lab_pin.sym} 4180 -50 0 0 {name=l116 lab=fb}
C {devices/lab_pin.sym} 4220 -20 0 1 {name=l117 lab=tail}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l118 lab=vssa}
T {same as M1} 4140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -50 0 0 {name=M1 W=400 L=2 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 -80 0 1 {name=l119 lab=drive}
C {devices/lab_pin.sym} 4480 -50 0 0 {name=l120 lab=plus}
C {devices/lab_pin.sym} 4520 -20 0 1 {name=l121 lab=tail}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l122 lab=vssa}
T {42.5 uA, 800 um2 gate:} 4440 0 0 0 0.2 0.2 {}
T {white and flicker noise} 4440 20 0 0 0.2 0.2 {}
T {W/L = 200 keeps the tail} 4440 40 0 0 0.2 0.2 {}
T {out of triode at 1.25 V in} 4440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 -50 0 0 {name=RZ W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -80 0 1 {name=l123 lab=drive}
C {devices/lab_pin.sym} 4800 -20 0 1 {name=l124 lab=comp}
C {devices/lab_pin.sym} 4780 -50 0 0 {name=l125 lab=vssa}
T {4.9 kohm above 1/gm5:} 4740 0 0 0 0.2 0.2 {}
T {zero in left half plane} 4740 20 0 0 0.2 0.2 {}
T {for the 200 ns range} 4740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 250 0 0 {name=RZP W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 220 0 1 {name=l126 lab=drive}
C {devices/lab_pin.sym} 5100 280 0 1 {name=l127 lab=rzp}
C {devices/lab_pin.sym} 5080 250 0 0 {name=l128 lab=vssa}
T {in parallel at 800 ns:} 5040 300 0 0 0.2 0.2 {}
T {2.6 kohm there, the} 5040 320 0 0 0.2 0.2 {}
T {lighter load needs a} 5040 340 0 0 0.2 0.2 {}
T {lower zero} 5040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 250 0 0 {name=MRZ W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5420 220 0 1 {name=l129 lab=rzp}
C {devices/lab_pin.sym} 5380 250 0 0 {name=l130 lab=sel800_b}
C {devices/lab_pin.sym} 5420 280 0 1 {name=l131 lab=comp}
C {devices/lab_pin.sym} 5420 250 0 1 {name=l132 lab=vdda}
T {on at 800 ns,} 5340 300 0 0 0.2 0.2 {}
T {0.3 to 0.6 kohm} 5340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 -50 0 0 {name=CCa model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -80 0 1 {name=l133 lab=comp}
C {devices/lab_pin.sym} 5100 -20 0 1 {name=l134 lab=out}
T {2.84 pF Miller in two:} 5040 0 0 0 0.2 0.2 {}
T {63 deg worst margin} 5040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 -50 0 0 {name=CCb model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 -80 0 1 {name=l135 lab=comp}
C {devices/lab_pin.sym} 5400 -20 0 1 {name=l136 lab=out}
T {same as CCa} 5340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 250 0 0 {name=MB W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 220 0 1 {name=l137 lab=ibn}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l138 lab=ibn}
C {devices/lab_pin.sym} 4220 280 0 1 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l140 lab=vssa}
T {ibn diode, 10 uA} 4140 300 0 0 0.2 0.2 {}
T {L = 2 for matching} 4140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 250 0 0 {name=MT W=85 L=2 nf=17 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4520 220 0 1 {name=l141 lab=tail}
C {devices/lab_pin.sym} 4480 250 0 0 {name=l142 lab=ibn}
C {devices/lab_pin.sym} 4520 280 0 1 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 4520 250 0 1 {name=l144 lab=vssa}
T {8.5 x MB: 85 uA tail} 4440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 250 0 0 {name=M6 W=60 L=2 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 220 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l146 lab=ibn}
C {devices/lab_pin.sym} 4820 280 0 1 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 4820 250 0 1 {name=l148 lab=vssa}
T {6 x MB: 60 uA sink} 4740 300 0 0 0.2 0.2 {}
T {slews the C1 bank} 4740 320 0 0 0.2 0.2 {}
