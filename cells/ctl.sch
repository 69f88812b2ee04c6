v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=range}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=trim2}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=trim0}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=sel800}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=sel800_b}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=t2}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=t2_b}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=t1}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=t1_b}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=t0}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=t0_b}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=vdda}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vssa}
T {Range and trim buffers with complements} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MnRangea W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=sel800_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=range}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {input inverter} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MpRangea W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=range}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=sel800_b}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MnRangeb W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=sel800}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=sel800_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vssa}
T {drives the switch gates} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MpRangeb W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=sel800_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=sel800}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MnTrim2a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=t2_b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=trim2}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=MpTrim2a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 lab=trim2}
C {devices/lab_pin.sym} 440 290 0 1 {name=l23 lab=t2_b}
C {devices/lab_pin.sym} 440 260 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 260 0 0 {name=MnTrim2b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 lab=t2}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 lab=t2_b}
C {devices/lab_pin.sym} 860 290 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 860 260 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 260 0 0 {name=MpTrim2b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 lab=t2_b}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l31 lab=t2}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 520 0 0 {name=MnTrim1a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=t1_b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=trim1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 520 0 0 {name=MpTrim1a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 lab=trim1}
C {devices/lab_pin.sym} 440 550 0 1 {name=l39 lab=t1_b}
C {devices/lab_pin.sym} 440 520 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 520 0 0 {name=MnTrim1b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 490 0 1 {name=l41 lab=t1}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 lab=t1_b}
C {devices/lab_pin.sym} 860 550 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 860 520 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 520 0 0 {name=MpTrim1b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l46 lab=t1_b}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l47 lab=t1}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MnTrim0a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=t0_b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=trim0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 780 0 0 {name=MpTrim0a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 400 780 0 0 {name=l54 lab=trim0}
C {devices/lab_pin.sym} 440 810 0 1 {name=l55 lab=t0_b}
C {devices/lab_pin.sym} 440 780 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 780 0 0 {name=MnTrim0b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l57 lab=t0}
C {devices/lab_pin.sym} 820 780 0 0 {name=l58 lab=t0_b}
C {devices/lab_pin.sym} 860 810 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 860 780 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 780 0 0 {name=MpTrim0b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l62 lab=t0_b}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l63 lab=t0}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l64 lab=vdda}
