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
T {shaper amplifier} 2640 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1B W=2 L=179.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=r1tap}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=vssa}
T {800 ns part, 29.3 kohm} -60 -350 0 0 0.2 0.2 {}
T {W = 2 for width tolerance} -60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MR1N W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l4 lab=in}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 lab=sel800_b}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l6 lab=r1tap}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l7 lab=vssa}
T {narrow: its channel cap} 240 -350 0 0 0.2 0.2 {}
T {bends the 200 ns peak} 240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MR1P W=240 L=0.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l8 lab=in}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=sel800}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l10 lab=r1tap}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l11 lab=vdda}
T {wide: conducts 1.5 to 1.8 V} 540 -350 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 -330 0 0 0.2 0.2 {}
T {TG 83 ohm tt, 141 max} 540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=R1A W=2 L=45.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l12 lab=r1tap}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 lab=vssa}
T {200 ns part, 7.52 kohm} 840 -350 0 0 0.2 0.2 {}
T {plus 83 ohm switch:} 840 -330 0 0 0.2 0.2 {}
T {RC = 31 ns at code 3} 840 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R2B W=2 L=179.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l16 lab=r2tap}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l17 lab=vssa}
T {800 ns part, 29.3 kohm} 1140 -350 0 0 0.2 0.2 {}
T {on the mid side: switch} 1140 -330 0 0 0.2 0.2 {}
T {cap lands on mid} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MR2N W=50 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l18 lab=mid}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l19 lab=sel800_b}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l20 lab=r2tap}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l21 lab=vssa}
T {same as MR1N} 1440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MR2P W=240 L=0.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l22 lab=mid}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l23 lab=sel800}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l24 lab=r2tap}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l25 lab=vdda}
T {same as MR1P} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -400 0 0 {name=R2A W=2 L=45.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l26 lab=r2tap}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l27 lab=plus}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l28 lab=vssa}
T {200 ns part, 7.52 kohm} 2040 -350 0 0 0.2 0.2 {}
T {plus 83 ohm switch} 2040 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=C1F model=cap_mim_m3_1 W=37.33 L=37.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l29 lab=mid}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l30 lab=out}
T {0.77 Cu = 3.08 pF} -60 0 0 0 0.2 0.2 {}
T {less 0.27 pF of switch} -60 20 0 0 0.2 0.2 {}
T {and wire load on mid} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=C2F model=cap_mim_m3_1 W=36.8 L=36.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l31 lab=plus}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l32 lab=vssa}
T {0.77 Cu = 3.08 pF} 240 0 0 0 0.2 0.2 {}
T {less 0.35 pF load} 240 20 0 0 0.2 0.2 {}
T {on mid and plus} 240 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -50 0 0 {name=Cw_mid value=30f m=1}
C {devices/lab_pin.sym} 600 -80 0 1 {name=l33 lab=mid}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l34 lab=vssa}
T {300 um met2} 540 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 540 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -50 0 0 {name=Cw_out value=40f m=1}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 900 -20 0 1 {name=l36 lab=vssa}
T {400 um met2} 840 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 840 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -50 0 0 {name=Cw_plus value=20f m=1}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l37 lab=plus}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l38 lab=vssa}
T {200 um met2} 1140 0 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C1B0 model=cap_mim_m3_1 W=12.73 L=12.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l39 lab=mid}
C {devices/lab_pin.sym} 0 280 0 1 {name=l40 lab=c1_0}
T {0.083 Cu = 0.33 pF} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MC1N0 W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 220 0 1 {name=l41 lab=c1_0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l42 lab=t0}
C {devices/lab_pin.sym} 320 280 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 320 250 0 1 {name=l44 lab=vssa}
T {TG scaled to its cap} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MC1P0 W=24 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 1 {name=l45 lab=c1_0}
C {devices/lab_pin.sym} 580 250 0 0 {name=l46 lab=t0_b}
C {devices/lab_pin.sym} 620 280 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 620 250 0 1 {name=l48 lab=vdda}
T {Ron C under 0.35 ns} 540 300 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=C2B0 model=cap_mim_m3_1 W=12.73 L=12.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 1 {name=l49 lab=plus}
C {devices/lab_pin.sym} 900 280 0 1 {name=l50 lab=c2_0}
T {0.083 Cu = 0.33 pF} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=MC2N0 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l51 lab=c2_0}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l52 lab=t0}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l54 lab=vssa}
T {Vgs = vdda:} 1140 300 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=C1B1 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 520 0 1 {name=l55 lab=mid}
C {devices/lab_pin.sym} 0 580 0 1 {name=l56 lab=c1_1}
T {0.166 Cu = 0.66 pF} -60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 550 0 0 {name=MC1N1 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 520 0 1 {name=l57 lab=c1_1}
C {devices/lab_pin.sym} 280 550 0 0 {name=l58 lab=t1}
C {devices/lab_pin.sym} 320 580 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 320 550 0 1 {name=l60 lab=vssa}
T {TG scaled to its cap} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 550 0 0 {name=MC1P1 W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 520 0 1 {name=l61 lab=c1_1}
C {devices/lab_pin.sym} 580 550 0 0 {name=l62 lab=t1_b}
C {devices/lab_pin.sym} 620 580 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 620 550 0 1 {name=l64 lab=vdda}
T {Ron C under 0.35 ns} 540 600 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 550 0 0 {name=C2B1 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 520 0 1 {name=l65 lab=plus}
C {devices/lab_pin.sym} 900 580 0 1 {name=l66 lab=c2_1}
T {0.166 Cu = 0.66 pF} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 550 0 0 {name=MC2N1 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l67 lab=c2_1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l68 lab=t1}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l70 lab=vssa}
T {Vgs = vdda:} 1140 600 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C1B2 model=cap_mim_m3_1 W=25.62 L=25.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 1 {name=l71 lab=mid}
C {devices/lab_pin.sym} 0 880 0 1 {name=l72 lab=c1_2}
T {0.332 Cu = 1.33 pF} -60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 850 0 0 {name=MC1N2 W=48 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 820 0 1 {name=l73 lab=c1_2}
C {devices/lab_pin.sym} 280 850 0 0 {name=l74 lab=t2}
C {devices/lab_pin.sym} 320 880 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 320 850 0 1 {name=l76 lab=vssa}
T {TG scaled to its cap} 240 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 850 0 0 {name=MC1P2 W=96 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 820 0 1 {name=l77 lab=c1_2}
C {devices/lab_pin.sym} 580 850 0 0 {name=l78 lab=t2_b}
C {devices/lab_pin.sym} 620 880 0 1 {name=l79 lab=out}
C {devices/lab_pin.sym} 620 850 0 1 {name=l80 lab=vdda}
T {Ron C under 0.35 ns} 540 900 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 850 0 0 {name=C2B2 model=cap_mim_m3_1 W=25.62 L=25.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 820 0 1 {name=l81 lab=plus}
C {devices/lab_pin.sym} 900 880 0 1 {name=l82 lab=c2_2}
T {0.332 Cu = 1.33 pF} 840 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 850 0 0 {name=MC2N2 W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l83 lab=c2_2}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l84 lab=t2}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l85 lab=vssa}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l86 lab=vssa}
T {Vgs = vdda:} 1140 900 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -400 0 0 {name=M3 W=12 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l88 lab=load}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l89 lab=load}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l90 lab=vdda}
T {mirror load, 15 uA} 2640 -350 0 0 0.2 0.2 {}
T {L = 1 for gain and match} 2640 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -400 0 0 {name=M4 W=12 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l92 lab=load}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l93 lab=drive}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l94 lab=vdda}
T {same as M3} 2940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=M5 W=80 L=1 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l96 lab=drive}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l98 lab=vdda}
T {6.67 x M4: 100 uA} 3240 -350 0 0 0.2 0.2 {}
T {with no systematic offset} 3240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -50 0 0 {name=M2 W=40 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l99 lab=load}
C {devices/lab_pin.sym} 2680 -50 0 0 {name=l100 lab=fb}
C {devices/lab_pin.sym} 2720 -20 0 1 {name=l101 lab=tail}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l102 lab=vssa}
T {same as M1} 2640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -50 0 0 {name=M1 W=40 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l103 lab=drive}
C {devices/lab_pin.sym} 2980 -50 0 0 {name=l104 lab=plus}
C {devices/lab_pin.sym} 3020 -20 0 1 {name=l105 lab=tail}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l106 lab=vssa}
T {15 uA, W/L = 40: low Vgs} 2940 0 0 0 0.2 0.2 {}
T {keeps the tail out of} 2940 20 0 0 0.2 0.2 {}
T {triode at 1.25 V in} 2940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -50 0 0 {name=RZ W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -80 0 1 {name=l107 lab=drive}
C {devices/lab_pin.sym} 3300 -20 0 1 {name=l108 lab=comp}
C {devices/lab_pin.sym} 3280 -50 0 0 {name=l109 lab=vssa}
T {5.25 kohm above 1/gm5:} 3240 0 0 0 0.2 0.2 {}
T {zero in left half plane} 3240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -50 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -80 0 1 {name=l110 lab=comp}
C {devices/lab_pin.sym} 3600 -20 0 1 {name=l111 lab=out}
T {0.52 pF Miller:} 3540 0 0 0 0.2 0.2 {}
T {74 deg worst margin} 3540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 250 0 0 {name=MB W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l112 lab=ibn}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l113 lab=ibn}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l114 lab=vssa}
C {devices/lab_pin.sym} 2720 250 0 1 {name=l115 lab=vssa}
T {ibn diode, 10 uA} 2640 300 0 0 0.2 0.2 {}
T {L = 2 for matching} 2640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 250 0 0 {name=MT W=30 L=2 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l116 lab=tail}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l117 lab=ibn}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l118 lab=vssa}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l119 lab=vssa}
T {3 x MB: 30 uA tail} 2940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 250 0 0 {name=M6 W=100 L=2 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 220 0 1 {name=l120 lab=out}
C {devices/lab_pin.sym} 3280 250 0 0 {name=l121 lab=ibn}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l122 lab=vssa}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l123 lab=vssa}
T {10 x MB: 100 uA sink} 3240 300 0 0 0.2 0.2 {}
