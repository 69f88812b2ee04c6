v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=vgf}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=vbnc}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=tail}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=f1}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=f2}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=o2}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=p1}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=p2}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=vssa}
T {CSA core: PMOS pair, folded cascode, feedback} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1a W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=f1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {pair finger, 8 x 1 mm a side: gm 31 mS at 1.8 mA, L 1 um for gds and 1/f} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=M1b W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=f1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M1c W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=f1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=M1d W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=f1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=M1e W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=f1}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M1f W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=f1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M1g W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=f1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=M1h W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 lab=f1}
C {devices/lab_pin.sym} 440 260 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=M2a W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 230 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 lab=f2}
C {devices/lab_pin.sym} 860 260 0 1 {name=l36 lab=tail}
T {reference finger, same as M1} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 260 0 0 {name=M2b W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l38 lab=vref}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l39 lab=f2}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 260 0 0 {name=M2c W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l42 lab=vref}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l43 lab=f2}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l44 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 260 0 0 {name=M2d W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l46 lab=vref}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l47 lab=f2}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l48 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=M2e W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=vref}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=f2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 520 0 0 {name=M2f W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 400 520 0 0 {name=l54 lab=vref}
C {devices/lab_pin.sym} 440 550 0 1 {name=l55 lab=f2}
C {devices/lab_pin.sym} 440 520 0 1 {name=l56 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 520 0 0 {name=M2g W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 490 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 lab=vref}
C {devices/lab_pin.sym} 860 550 0 1 {name=l59 lab=f2}
C {devices/lab_pin.sym} 860 520 0 1 {name=l60 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 520 0 0 {name=M2h W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l62 lab=vref}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l63 lab=f2}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l64 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 520 0 0 {name=M3 W=200 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l67 lab=f1}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l68 lab=vssa}
T {folding cascode, 0.55 mA: short L keeps the fold pole high for 60 deg at 0 pF} 1750 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 520 0 0 {name=M4 W=200 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l69 lab=o2}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l71 lab=f2}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l72 lab=vssa}
T {matches M3} 2170 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=M5 W=300 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 lab=p1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=vbpc}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 lab=vdda}
T {load cascode, 0.55 mA, gm ro for 95 dB} 70 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 780 0 0 {name=M6 W=300 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l77 lab=p2}
C {devices/lab_pin.sym} 400 780 0 0 {name=l78 lab=vbpc}
C {devices/lab_pin.sym} 440 810 0 1 {name=l79 lab=o2}
C {devices/lab_pin.sym} 440 780 0 1 {name=l80 lab=vdda}
T {matches M5} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=Cf model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 750 0 0 {name=l81 lab=in}
C {devices/lab_pin.sym} 840 810 0 0 {name=l82 lab=fb}
T {1 pF: 0.7 mV/fC at 800 ns with the gain of 4} 910 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 780 0 0 {name=Mf W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l83 lab=fb}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l84 lab=vgf}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l85 lab=in}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l86 lab=fb}
T {feedback resistor, 160 um2, own well on fb: about 1 Mohm at 100 nA} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=Cc model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l88 lab=vssa}
T {2 pF: 59 deg at 0 pF and tt with the lighter load mirror, rise 80 ns (10-90) at 270 pF} 1750 820 0 0 0.2 0.2 {}
