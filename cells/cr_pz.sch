v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copy of Mf, own well on the CSA output: Rf / 2 cancels the CSA pole} -30 0 0 0 0.2 0.2 {}
T {Cd = 2 Cf, unit as Cf, bottom plate on the CSA output:
a lighter CSA load for a faster rise} 420 -5 0 0 0.2 0.2 {}
T {200 ns range: 7.9 kohm with Rd} 262 262 0 0 0.2 0.2 {}
T {range switch at the vref end, ron under 1 % of Rdx} -200 490 0 0 0.2 0.2 {}
T {pfet half of the switch} 280 490 0 0 0.2 0.2 {}
T {Rd 71 kohm: the chain peaks
at 800 ns at code 3} 580 315 0 0 0.2 0.2 {}
T {vd node, 150 um met2} 820 245 0 0 0.2 0.2 {}
T {800 ns range: 1.2 pF to vssa at vd, a divider with Cd
that sets the 800 ns gain, switched off at 200 ns} 580 425 0 0 0.2 0.2 {}
T {Cd trim: with it the CR network's admittance is
twice the CSA's effective feedback (Cf, its wiring
and Ctot/A), 10 nA to 300 nA} 640 -45 0 0 0.2 0.2 {}
T {input pair: wide and long for white and 1/f noise} 790 165 0 0 0.2 0.2 {}
T {bias diode, 10 uA} 930 410 0 0 0.2 0.2 {}
T {nulling resistor} 1595 105 0 0 0.2 0.2 {}
T {Miller capacitor, 2 x 1.42 pF} 1760 115 0 0 0.2 0.2 {}
T {to the first Sallen-Key, 200 um met2} 2280 235 0 0 0.2 0.2 {}
T {gain of 2.5 after the CR node, so the shaper
and buffer noise counts 0.4} 2430 455 0 0 0.2 0.2 {}
T {3.6 k and 2.4 k: 1.4 k parallel, 4.9 nV/rtHz,
under the amplifier's own} 2430 355 0 0 0.2 0.2 {}
T {CR differentiator with pole-zero cancellation and a gain-of-2.5 stage} -200 -200 0 0 0.35 0.35 {}
T {PMOS tail from vdda, 70 to 92 uA:} 1380 -30 0 0 0.2 0.2 {}
T {0.47 V across it at idle, ss_cold} 1380 -12 0 0 0.2 0.2 {}
T {PMOS pair, wells on tail:} 1470 140 0 0 0.2 0.2 {}
T {the NMOS mirror and output} 1470 158 0 0 0.2 0.2 {}
T {stage then reference vssa,} 1470 176 0 0 0.2 0.2 {}
T {so Cc holds out to vssa} 1470 194 0 0 0.2 0.2 {}
T {NMOS mirror, W/L = 5:} 1540 310 0 0 0.2 0.2 {}
T {low gm for noise} 1540 328 0 0 0.2 0.2 {}
T {5 uA diodes from ibn:} 1500 -370 0 0 0.2 0.2 {}
T {gates that follow vdda} 1500 -352 0 0 0.2 0.2 {}
T {W/L = 1.3: gm of M6 low,} 1500 -95 0 0 0.2 0.2 {}
T {so vbp6's lag into out is small} 1500 -77 0 0 0.2 0.2 {}
T {9.8 pF to vdda: the tail's} 1790 -95 0 0 0.2 0.2 {}
T {gate follows the supply} 1790 -77 0 0 0.2 0.2 {}
T {output source, 90 uA, Vov 0.5 V:} 2160 -88 0 0 0.2 0.2 {}
T {sources the divider and SK1's} 2160 -70 0 0 0.2 0.2 {}
T {input at 400 fC} 2160 -52 0 0 0.2 0.2 {}
T {common source to vssa} 2160 280 0 0 0.2 0.2 {}
N 20 100 20 130 {lab=in}
N 220 100 220 130 {lab=in}
N -200 60 20 60 {lab=in}
N 20 60 220 60 {lab=in}
N 220 60 420 60 {lab=in}
N 420 60 600 60 {lab=in}
N 20 60 20 100 {lab=in}
N 220 60 220 100 {lab=in}
N 420 60 420 100 {lab=in}
N 600 60 600 100 {lab=in}
N 600 60 700 60 {lab=in}
N 700 60 700 100 {lab=in}
N 700 160 700 200 {lab=vd}
N 20 160 20 200 {lab=vd}
N 220 160 220 200 {lab=vd}
N 420 160 420 200 {lab=vd}
N 600 160 600 200 {lab=vd}
N -200 130 -20 130 {lab=vgf}
N 160 200 160 240 {lab=vd}
N 160 300 160 330 {lab=rdx}
N 20 330 160 330 {lab=rdx}
N 160 330 300 330 {lab=rdx}
N 20 330 20 370 {lab=rdx}
N 300 330 300 370 {lab=rdx}
N 20 400 130 400 {lab=vssa}
N 300 400 410 400 {lab=vdda}
N -200 400 -20 400 {lab=sel800_b}
N 560 200 560 240 {lab=vd}
N -200 470 20 470 {lab=vref}
N 20 470 300 470 {lab=vref}
N 300 470 560 470 {lab=vref}
N 20 430 20 470 {lab=vref}
N 300 430 300 470 {lab=vref}
N 560 300 560 470 {lab=vref}
N 760 200 760 230 {lab=vd}
N 760 290 760 310 {lab=vssa}
N 20 200 160 200 {lab=vd}
N 160 200 220 200 {lab=vd}
N 220 200 420 200 {lab=vd}
N 420 200 560 200 {lab=vd}
N 560 200 600 200 {lab=vd}
N 600 200 760 200 {lab=vd}
N 760 200 1100 200 {lab=vd}
N 660 200 660 230 {lab=vd}
N 660 290 660 320 {lab=cg}
N 660 350 720 350 {lab=vssa}
N 660 380 660 410 {lab=vssa}
N 2120 -30 2120 0 {lab=vdda}
N 2120 -50 2120 -30 {lab=vdda}
N 2120 200 2120 230 {lab=vssa}
N 2120 230 2120 250 {lab=vssa}
N 1000 340 1000 370 {lab=vssa}
N 1000 370 1000 390 {lab=vssa}
N 1040 340 1080 340 {lab=ibn}
N 1000 290 1000 310 {lab=ibn}
N 1000 290 1080 290 {lab=ibn}
N 1080 290 1080 340 {lab=ibn}
N -200 580 840 580 {lab=ibn}
N 840 290 840 580 {lab=ibn}
N 840 290 1000 290 {lab=ibn}
N 1580 40 1800 40 {lab=comp}
N 1800 40 1970 40 {lab=comp}
N 1800 100 1970 100 {lab=out}
N 1970 100 2120 100 {lab=out}
N 2120 30 2120 100 {lab=out}
N 2120 100 2120 170 {lab=out}
N 2120 100 2260 100 {lab=out}
N 2260 100 2700 100 {lab=out}
N 2260 100 2260 130 {lab=out}
N 2260 190 2260 210 {lab=vssa}
N 1460 200 1460 410 {lab=inm}
N 1460 410 2320 410 {lab=inm}
N 2320 390 2320 410 {lab=inm}
N 2320 410 2320 430 {lab=inm}
N 2320 310 2320 330 {lab=vref}
N 2320 490 2320 540 {lab=fb}
N 2320 540 2700 540 {lab=fb}
N -200 -120 -160 -120 {lab=vdda}
N -200 660 -160 660 {lab=vssa}
N 1280 -50 1280 -30 {lab=vdda}
N 1280 -30 1280 0 {lab=vdda}
N 1280 30 1280 120 {lab=tail}
N 1140 120 1280 120 {lab=tail}
N 1280 120 1420 120 {lab=tail}
N 1140 120 1140 170 {lab=tail}
N 1140 170 1140 200 {lab=tail}
N 1420 120 1420 170 {lab=tail}
N 1420 170 1420 200 {lab=tail}
N 1140 230 1140 260 {lab=drive}
N 1140 260 1140 290 {lab=drive}
N 1420 230 1420 260 {lab=load}
N 1420 260 1420 290 {lab=load}
N 1380 260 1420 260 {lab=load}
N 1380 260 1380 320 {lab=load}
N 1180 320 1380 320 {lab=load}
N 1140 320 1140 350 {lab=vssa}
N 1140 350 1140 390 {lab=vssa}
N 1420 320 1420 350 {lab=vssa}
N 1420 350 1420 390 {lab=vssa}
N 1100 260 1140 260 {lab=drive}
N 1100 260 1100 450 {lab=drive}
N 1560 -310 1560 -290 {lab=vdda}
N 1560 -290 1560 -260 {lab=vdda}
N 1560 -230 1560 -215 {lab=vbp6}
N 1560 -215 1560 -200 {lab=vbp6}
N 1600 -260 1600 -215 {lab=vbp6}
N 1560 -215 1600 -215 {lab=vbp6}
N 1600 -260 1630 -260 {lab=vbp6}
N 1560 -170 1560 -140 {lab=vssa}
N 1560 -140 1560 -120 {lab=vssa}
N 1720 -310 1720 -290 {lab=vdda}
N 1720 -290 1720 -260 {lab=vdda}
N 1720 -230 1720 -215 {lab=vbp}
N 1720 -215 1720 -200 {lab=vbp}
N 1760 -260 1760 -215 {lab=vbp}
N 1720 -215 1760 -215 {lab=vbp}
N 1760 -260 1790 -260 {lab=vbp}
N 1720 -170 1720 -140 {lab=vssa}
N 1720 -140 1720 -120 {lab=vssa}
N 1760 -215 1830 -215 {lab=vbp}
N 1830 -290 1830 -275 {lab=vdda}
N 1100 450 1580 450 {lab=drive}
N 1580 450 2040 450 {lab=drive}
N 1580 100 1580 450 {lab=drive}
N 2040 200 2040 450 {lab=drive}
N 2040 200 2080 200 {lab=drive}
C {devices/ipin.sym} -200 60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 2700 100 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 2700 540 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -200 470 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -200 130 0 0 {name=p5 lab=vgf}
C {devices/ipin.sym} -200 330 0 0 {name=p6 lab=sel800}
C {devices/ipin.sym} -200 400 0 0 {name=p7 lab=sel800_b}
C {devices/iopin.sym} -200 580 0 0 {name=p8 lab=ibn}
C {devices/iopin.sym} -200 -120 0 1 {name=p9 lab=vdda}
C {devices/iopin.sym} -200 660 0 1 {name=p10 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 130 2 1 {name=Cd1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 130 2 1 {name=Cd2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 130 2 1 {name=Cdt model=cap_mim_m3_1 W=20.9 L=20.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 130 0 0 {name=Mz1 W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 130 0 0 {name=Mz2 W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 560 270 0 0 {name=Rd W=1 L=218.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 160 270 0 0 {name=Rdx W=1 L=26.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=Msn W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 400 0 0 {name=Msp W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 760 260 0 0 {name=Cw_vd value=30f m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 260 0 0 {name=Cdg model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 350 0 0 {name=Msg W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 350 0 0 {name=l_cg1 lab=sel800}
C {devices/lab_pin.sym} 720 350 0 1 {name=l_cg2 lab=vssa}
C {devices/lab_pin.sym} 660 410 0 0 {name=l_cg3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 340 0 1 {name=Mb W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1580 70 0 0 {name=Rz W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 70 0 0 {name=Cca model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1970 70 0 0 {name=Ccb model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/capa.sym} 2260 160 0 0 {name=Cw_out value=40f m=1}
C {sky130_fd_pr/res_high_po.sym} 2320 460 0 0 {name=Ra W=2 L=21.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 360 0 0 {name=Rb W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 130 0 0 {name=l1 lab=vgf}
C {devices/lab_pin.sym} 140 270 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 130 400 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 410 400 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 260 400 0 0 {name=l5 lab=sel800}
C {devices/lab_pin.sym} 540 270 0 0 {name=l6 lab=vssa}
C {devices/gnd.sym} 760 310 0 0 {name=l7 lab=vssa global=false}
C {devices/vdd.sym} 2120 -50 0 0 {name=l10 lab=vdda global=false}
C {devices/gnd.sym} 2120 250 0 0 {name=l11 lab=vssa global=false}
C {devices/gnd.sym} 1000 390 0 0 {name=l13 lab=vssa global=false}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l16 lab=vssa}
C {devices/gnd.sym} 2260 210 0 0 {name=l17 lab=vssa global=false}
C {devices/lab_pin.sym} 2300 460 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 2300 360 0 0 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 2320 310 0 1 {name=l20 lab=vref}
C {devices/lab_wire.sym} 380 200 0 0 {name=l21 lab=vd}
C {devices/lab_wire.sym} 100 330 0 0 {name=l22 lab=rdx}
C {devices/lab_wire.sym} 1720 410 0 0 {name=l26 lab=inm}
C {devices/lab_wire.sym} 1710 40 0 0 {name=l27 lab=comp}
C {devices/vdd.sym} -160 -120 0 0 {name=l28 lab=vdda global=false}
C {devices/gnd.sym} -160 660 0 0 {name=l29 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mt W=340 L=1 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 1280 -50 0 0 {name=l30 lab=vdda global=false}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l31 lab=vbp}
C {devices/lab_wire.sym} 1220 120 0 0 {name=l32 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 200 0 0 {name=M1 W=400 L=2 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 200 0 1 {name=M2 W=400 L=2 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 320 0 1 {name=M4 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=M3 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 1280 320 0 0 {name=l33 lab=load}
C {devices/gnd.sym} 1140 390 0 0 {name=l34 lab=vssa global=false}
C {devices/gnd.sym} 1420 390 0 0 {name=l35 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -260 0 1 {name=Mbp6 W=4 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -170 0 0 {name=Mbn6 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 1560 -310 0 0 {name=l36 lab=vdda global=false}
C {devices/lab_pin.sym} 1630 -260 0 1 {name=l37 lab=vbp6}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l38 lab=ibn}
C {devices/gnd.sym} 1560 -120 0 0 {name=l39 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -260 0 1 {name=Mbp W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -170 0 0 {name=Mbn W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 1720 -310 0 0 {name=l40 lab=vdda global=false}
C {devices/lab_pin.sym} 1790 -260 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1680 -170 0 0 {name=l42 lab=ibn}
C {devices/gnd.sym} 1720 -120 0 0 {name=l43 lab=vssa global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 -245 0 0 {name=Cbp model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/vdd.sym} 1830 -290 0 0 {name=l44 lab=vdda global=false}
C {devices/lab_wire.sym} 1800 450 0 0 {name=l45 lab=drive}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M5 W=60 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M6 W=48 L=2 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l46 lab=vbp6}
