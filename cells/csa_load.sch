v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=itail}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=isink}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=icn}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=icp}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=f1}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=f2}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=o2}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=p1}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=p2}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=vbnc}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=vbpc}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=vdda}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vssa}
T {CSA load: tail, bleeding sinks, folded-branch sources, cascode bias} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mta W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbtf}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {tail 8 x 0.45 mA} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=Mtb W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vbtf}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=Mtc W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vbtf}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mtd W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbtf}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mte W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbtf}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mtf W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=vbtf}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=Mtg W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=vbtf}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=Mth W=500 L=1 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=vbtf}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 440 260 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=Mtr W=21 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 230 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 lab=itail}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 lab=itail}
C {devices/lab_pin.sym} 860 260 0 1 {name=l36 lab=vdda}
T {tail reference, 1/190, 19 uA} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=Rft W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l37 lab=itail}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l38 lab=vbtf}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l39 lab=vssa}
T {tail gate filter, 500 kohm} 1330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 260 0 0 {name=Cft model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l40 lab=vbtf}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l41 lab=vdda}
T {20 pF: 16 kHz corner under the shaping band} 1750 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 260 0 0 {name=Mn1a W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l42 lab=f1}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l43 lab=vbnf}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l44 lab=n1}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l45 lab=vssa}
T {bleeding sink, 2.35 mA a side, Vdsat 0.2 V} 2170 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=Mn1b W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l46 lab=f1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l47 lab=vbnf}
C {devices/lab_pin.sym} 20 550 0 1 {name=l48 lab=n1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l49 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 520 0 0 {name=Mn1c W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l50 lab=f1}
C {devices/lab_pin.sym} 400 520 0 0 {name=l51 lab=vbnf}
C {devices/lab_pin.sym} 440 550 0 1 {name=l52 lab=n1}
C {devices/lab_pin.sym} 440 520 0 1 {name=l53 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=Rn1 W=20 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 490 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 840 550 0 0 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 820 520 0 0 {name=l56 lab=vssa}
T {300 ohm, 0.7 V: sink noise 4kT/R, 0.12 mA/um} 910 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 520 0 0 {name=Mn2a W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l57 lab=f2}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l58 lab=vbnf}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l59 lab=n2}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 520 0 0 {name=Mn2b W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l61 lab=f2}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l62 lab=vbnf}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l63 lab=n2}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 520 0 0 {name=Mn2c W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l65 lab=f2}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l66 lab=vbnf}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l67 lab=n2}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=Rn2 W=20 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l69 lab=n2}
C {devices/lab_pin.sym} 0 810 0 0 {name=l70 lab=vssa}
C {devices/lab_pin.sym} -20 780 0 0 {name=l71 lab=vssa}
T {matches Rn1} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 780 0 0 {name=Mnr W=24 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l72 lab=isink}
C {devices/lab_pin.sym} 400 780 0 0 {name=l73 lab=isink}
C {devices/lab_pin.sym} 440 810 0 1 {name=l74 lab=nr}
C {devices/lab_pin.sym} 440 780 0 1 {name=l75 lab=vssa}
T {sink reference, 1/100, 23.5 uA} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=Rnr W=2 L=185 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 750 0 0 {name=l76 lab=nr}
C {devices/lab_pin.sym} 840 810 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 820 780 0 0 {name=l78 lab=vssa}
T {30 kohm, 100 x Rn1} 910 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=Rfn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l79 lab=isink}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l80 lab=vbnf}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l81 lab=vssa}
T {sink gate filter} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=Cfn model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l82 lab=vbnf}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l83 lab=vssa}
T {20 pF filter} 1750 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 780 0 0 {name=Mp1a W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l84 lab=s1}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l85 lab=o2}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l86 lab=p1}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l87 lab=vdda}
T {folded branch 0.55 mA: narrow, so the mirror node stays light for csa_pm, Rp sets the noise} 2170 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=Mp1b W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l88 lab=s1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l89 lab=o2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l90 lab=p1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l91 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 420 1040 0 0 {name=Rp1 W=8 L=17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l92 lab=vdda}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l93 lab=s1}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l94 lab=vssa}
T {730 ohm, 0.4 V: low source noise} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1040 0 0 {name=Mp2a W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l95 lab=s2}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l96 lab=o2}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l97 lab=p2}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l98 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1040 0 0 {name=Mp2b W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l99 lab=s2}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l100 lab=o2}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l101 lab=p2}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=Rp2 W=8 L=17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1010 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l104 lab=s2}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l105 lab=vssa}
T {matches Rp1} 1750 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1040 0 0 {name=Mcn W=3.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l106 lab=icn}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l107 lab=icn}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l108 lab=ncn}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l109 lab=vssa}
T {M3 replica at 10 uA} 2170 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=Rcn W=1 L=289 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l110 lab=ncn}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l111 lab=vssa}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l112 lab=vssa}
T {95 kohm: fold node at 0.95 V} 70 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1300 0 0 {name=Rfcn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l113 lab=icn}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l114 lab=vbnc}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l115 lab=vssa}
T {500 kohm filter: the 95 kohm is 40 nV/rtHz} 490 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1300 0 0 {name=Ccn model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l116 lab=vbnc}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l117 lab=vssa}
T {10 pF, 32 kHz corner} 910 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1300 0 0 {name=Rcp W=1 L=243 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l118 lab=vdda}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l119 lab=ncp}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l120 lab=vssa}
T {80 kohm: 0.8 V below vdda} 1330 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1300 0 0 {name=Mcp W=5.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l121 lab=ncp}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l122 lab=icp}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l123 lab=icp}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l124 lab=vdda}
T {M5 replica at 10 uA} 1750 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1300 0 0 {name=Rfcp W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l125 lab=icp}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l126 lab=vbpc}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l127 lab=vssa}
T {500 kohm filter} 2170 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=Ccp model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l128 lab=vbpc}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l129 lab=vdda}
T {10 pF, 32 kHz corner} 70 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1560 0 0 {name=Cw_vbtf value=50f m=1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l130 lab=vbtf}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l131 lab=vssa}
T {gate line along the tail, 300 um met2} 490 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1560 0 0 {name=Cw_o2 value=40f m=1}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l132 lab=o2}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l133 lab=vssa}
T {mirror gate line, 200 um met2} 910 1600 0 0 0.2 0.2 {}
