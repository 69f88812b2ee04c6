v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -260 100 -260 {lab=vdda}
N 100 -260 340 -260 {lab=vdda}
N 340 -260 780 -260 {lab=vdda}
N -100 140 -20 140 {lab=vssa}
N -20 140 220 140 {lab=vssa}
N 220 140 780 140 {lab=vssa}
N 100 -260 100 -230 {lab=vdda}
N 100 -230 100 -200 {lab=vdda}
N 340 -260 340 -230 {lab=vdda}
N 340 -230 340 -200 {lab=vdda}
N 780 -260 780 -150 {lab=vdda}
N 780 -150 780 -120 {lab=vdda}
N -20 110 -20 140 {lab=vssa}
N -20 80 -20 110 {lab=vssa}
N 220 110 220 140 {lab=vssa}
N 220 80 220 110 {lab=vssa}
N 780 110 780 140 {lab=vssa}
N 780 80 780 110 {lab=vssa}
N 140 -200 260 -200 {lab=load}
N 260 -200 300 -200 {lab=load}
N 340 -170 340 -150 {lab=load}
N 340 -150 340 -90 {lab=load}
N 260 -150 300 -150 {lab=load}
N 300 -150 340 -150 {lab=load}
N 260 -200 260 -150 {lab=load}
N 100 -170 100 -120 {lab=drive}
N 100 -120 100 -90 {lab=drive}
N 100 -60 220 -60 {lab=vssa}
N 220 -60 340 -60 {lab=vssa}
N 220 -100 220 -60 {lab=vssa}
N 100 -30 100 0 {lab=tail}
N 100 0 160 0 {lab=tail}
N 160 0 220 0 {lab=tail}
N 220 0 340 0 {lab=tail}
N 340 -30 340 0 {lab=tail}
N 220 0 220 50 {lab=tail}
N 20 80 60 80 {lab=ibn}
N 60 80 180 80 {lab=ibn}
N -20 20 -20 50 {lab=ibn}
N -20 20 60 20 {lab=ibn}
N 60 20 60 80 {lab=ibn}
N -150 20 -20 20 {lab=ibn}
N 700 80 740 80 {lab=ibn}
N -100 -60 60 -60 {lab=in}
N 380 -60 420 -60 {lab=fb}
N 100 -120 640 -120 {lab=drive}
N 640 -120 740 -120 {lab=drive}
N 780 -90 780 -30 {lab=out}
N 780 -30 780 50 {lab=out}
N 640 -60 640 -40 {lab=comp}
N 640 -40 640 -30 {lab=comp}
N 640 30 640 50 {lab=out}
N 640 50 780 50 {lab=out}
N 780 -30 920 -30 {lab=out}
C {devices/ipin.sym} -100 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 920 -30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 420 -60 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} -150 20 0 1 {name=p4 lab=ibn}
C {devices/iopin.sym} 60 -260 0 1 {name=p5 lab=vdda}
C {devices/iopin.sym} -100 140 0 1 {name=p6 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 1 {name=Mb W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bias diode, 10 uA} -120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 80 0 0 {name=Mt W=40 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 40 uA: noise here is common to the shaper} 250 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -60 0 0 {name=M1 W=200 L=2 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, on the vrefs pin: no current drawn from it} -290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -60 0 1 {name=M2 W=200 L=2 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1} 400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -200 0 0 {name=M3 W=30 L=3 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror load} 360 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 1 {name=M4 W=30 L=3 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M3} 20 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -120 0 0 {name=M5 W=160 L=0.5 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage} 800 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 80 0 0 {name=M6 W=150 L=2 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {150 uA sink: the shaper returns up to 100 uA into out at 400 fC} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -90 2 0 {name=Rz W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor, 3.1 kohm} 390 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=Cc model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
T {Miller capacitor, 1.42 pF} 500 58 0 0 0.2 0.2 {}
T {Shaper reference buffer: a follower of vrefs that takes the shaper's return currents} -100 -330 0 0 0.35 0.35 {}
C {devices/lab_wire.sym} 300 -150 0 0 {name=l1 lab=load}
C {devices/lab_wire.sym} 100 -120 0 0 {name=l2 lab=drive}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 lab=vssa}
C {devices/lab_wire.sym} 160 0 0 0 {name=l4 lab=tail}
C {devices/lab_pin.sym} 700 80 0 0 {name=l5 lab=ibn}
C {devices/lab_wire.sym} 640 -40 0 0 {name=l6 lab=comp}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l7 lab=vssa}
