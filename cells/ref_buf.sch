v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=ibn}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vssa}
T {Shaper reference buffer: a follower of vrefs that takes the shaper's return currents} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mb W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {bias diode, 10 uA} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=Mt W=40 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vssa}
T {tail 40 uA: noise here is common to the shaper} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=M1 W=200 L=2 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=drive}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vssa}
T {input pair, on the vrefs pin: no current drawn from it} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=M2 W=200 L=2 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=load}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vssa}
T {matches M1} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=M3 W=30 L=3 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=load}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=load}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdda}
T {mirror load} 1750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M4 W=30 L=3 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=load}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=drive}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
T {as M3} 2170 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M5 W=160 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=drive}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdda}
T {second stage} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 260 0 0 {name=M6 W=150 L=2 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=ibn}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 440 260 0 1 {name=l32 lab=vssa}
T {150 uA sink: the shaper returns up to 100 uA into out at 400 fC} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=Rz W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 230 0 0 {name=l33 lab=comp}
C {devices/lab_pin.sym} 840 290 0 0 {name=l34 lab=drive}
C {devices/lab_pin.sym} 820 260 0 0 {name=l35 lab=vssa}
T {nulling resistor, 3.1 kohm} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 260 0 0 {name=Cc model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l36 lab=comp}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l37 lab=out}
T {Miller capacitor, 1.42 pF} 1330 300 0 0 0.2 0.2 {}
