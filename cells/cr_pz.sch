v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=vgf}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=sel800}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=sel800_b}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=ibn}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=vssa}
T {CR differentiator with pole-zero cancellation and a gain-of-2.5 stage} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cd1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {Cd = 2 Cf, unit as Cf, bottom plate on the CSA output: a lighter CSA load for a faster rise} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=Cd2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=vd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 lab=in}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mz1 W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l9 lab=in}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l10 lab=vgf}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l11 lab=vd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l12 lab=in}
T {copy of Mf, own well on the CSA output: Rf / 2 cancels the CSA pole} 1750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mz2 W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=in}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=vgf}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=in}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=Rd W=1 L=248.69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 230 0 0 {name=l25 lab=vd}
C {devices/lab_pin.sym} 840 290 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 820 260 0 0 {name=l27 lab=vssa}
T {Rd 81 kohm: the chain peaks at 800 ns at code 3} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=Rdx W=1 L=34.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l28 lab=vd}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l29 lab=rdx}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 lab=vssa}
T {200 ns range: 10.1 kohm with Rd} 1330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 260 0 0 {name=Msn W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l31 lab=rdx}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l32 lab=sel800_b}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l33 lab=vref}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l34 lab=vssa}
T {range switch at the vref end, ron under 1 % of Rdx} 1750 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 260 0 0 {name=Msp W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l35 lab=rdx}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l36 lab=sel800}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l37 lab=vref}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l38 lab=vdda}
T {pfet half of the switch} 2170 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw_vd value=30f m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l39 lab=vd}
C {devices/lab_pin.sym} 0 550 0 0 {name=l40 lab=vssa}
T {vd node, 150 um met2} 70 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 520 0 0 {name=Mb W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l41 lab=ibn}
C {devices/lab_pin.sym} 400 520 0 0 {name=l42 lab=ibn}
C {devices/lab_pin.sym} 440 550 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 440 520 0 1 {name=l44 lab=vssa}
T {bias diode, 10 uA} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 520 0 0 {name=Mt W=85 L=2 nf=17 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 490 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 820 520 0 0 {name=l46 lab=ibn}
C {devices/lab_pin.sym} 860 550 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 860 520 0 1 {name=l48 lab=vssa}
T {tail 85 uA} 910 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 520 0 0 {name=M1 W=400 L=2 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l49 lab=drive}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l50 lab=vd}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l52 lab=vssa}
T {input pair: wide and long for white and 1/f noise} 1330 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 520 0 0 {name=M2 W=400 L=2 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l53 lab=load}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l54 lab=inm}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l56 lab=vssa}
T {matches M1} 1750 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 520 0 0 {name=M3 W=60 L=3 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l58 lab=load}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l59 lab=load}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l60 lab=vdda}
T {mirror load, long for low gm} 2170 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=M4 W=60.9 L=3 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 lab=load}
C {devices/lab_pin.sym} 20 810 0 1 {name=l63 lab=drive}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 lab=vdda}
T {as M3, trimmed for offset} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 780 0 0 {name=M5 W=160 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 400 780 0 0 {name=l66 lab=drive}
C {devices/lab_pin.sym} 440 810 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 440 780 0 1 {name=l68 lab=vdda}
T {second stage} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 780 0 0 {name=M6 W=60 L=2 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 820 780 0 0 {name=l70 lab=ibn}
C {devices/lab_pin.sym} 860 810 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 860 780 0 1 {name=l72 lab=vssa}
T {second stage sink, 60 uA} 910 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=Rz W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l73 lab=comp}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l74 lab=drive}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l75 lab=vssa}
T {nulling resistor} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=Cca model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l76 lab=comp}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l77 lab=out}
T {Miller capacitor, 2 x 1.42 pF} 1750 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=Ccb model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l78 lab=comp}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l79 lab=out}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_out value=40f m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l81 lab=vssa}
T {to the first Sallen-Key, 200 um met2} 70 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=Ra W=2 L=21.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l82 lab=inm}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l83 lab=fb}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l84 lab=vssa}
T {gain of 2.5 after the CR node, so the shaper and buffer noise counts 0.4} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=Rb W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l85 lab=vref}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l86 lab=inm}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l87 lab=vssa}
T {3.6 k and 2.4 k: 1.4 k parallel, 4.9 nV/rtHz, under the amplifier's own} 910 1080 0 0 0.2 0.2 {}
