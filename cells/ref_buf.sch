v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper reference buffer: a follower of vrefs that takes the shaper's return currents} -300 -400 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=in}
N -300 -60 -260 -60 {lab=in}
C {devices/lab_pin.sym} -260 -60 0 0 {name=l1 lab=in}
C {devices/opin.sym} 1100 -60 0 0 {name=p2 lab=out}
N 1100 -60 1060 -60 {lab=out}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l2 lab=out}
C {devices/iopin.sym} 600 -60 0 0 {name=p3 lab=fb}
N 600 -60 560 -60 {lab=fb}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l3 lab=fb}
C {devices/iopin.sym} -300 200 0 1 {name=p4 lab=ibn}
N -300 200 -260 200 {lab=ibn}
C {devices/lab_pin.sym} -260 200 0 0 {name=l4 lab=ibn}
C {devices/iopin.sym} -300 -340 0 1 {name=p5 lab=vdda}
N -300 -340 -260 -340 {lab=vdda}
C {devices/lab_pin.sym} -260 -340 0 0 {name=l5 lab=vdda}
C {devices/iopin.sym} -300 300 0 1 {name=p6 lab=vssa}
N -300 300 -260 300 {lab=vssa}
C {devices/lab_pin.sym} -260 300 0 0 {name=l6 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 200 0 1 {name=Mb W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -160 170 -160 150 {lab=ibn}
N -160 230 -160 250 {lab=vssa}
N -120 200 -80 200 {lab=ibn}
C {devices/lab_pin.sym} -160 150 0 0 {name=l7 lab=ibn}
C {devices/lab_pin.sym} -160 250 0 0 {name=l8 lab=vssa}
C {devices/lab_pin.sym} -80 200 0 1 {name=l9 lab=ibn}
N -160 200 -180 200 {lab=vssa}
C {devices/lab_pin.sym} -180 200 0 0 {name=l10 lab=vssa}
T {bias diode, 10 uA} -280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 200 0 0 {name=Mbn W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 170 60 150 {lab=pb}
N 60 230 60 250 {lab=vssa}
N 20 200 -20 200 {lab=ibn}
C {devices/lab_pin.sym} 60 150 0 1 {name=l11 lab=pb}
C {devices/lab_pin.sym} 60 250 0 1 {name=l12 lab=vssa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=ibn}
N 60 200 80 200 {lab=vssa}
C {devices/lab_pin.sym} 80 200 0 1 {name=l14 lab=vssa}
T {10 uA into the pfet diode} 80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -280 0 0 {name=Mbp W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 -310 60 -330 {lab=vdda}
N 60 -250 60 -230 {lab=pb}
N 20 -280 -20 -280 {lab=pb}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l16 lab=pb}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l17 lab=pb}
N 60 -280 60 -310 {lab=vdda}
T {pfet diode on vdda} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -280 2 1 {name=Cpb model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N -100 -310 -100 -330 {lab=vdda}
N -100 -250 -100 -230 {lab=pb}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l18 lab=vdda}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l19 lab=pb}
T {5 pF holds pb to vdda} -260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -280 0 0 {name=Mt W=24 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 -310 300 -330 {lab=vdda}
N 300 -250 300 -230 {lab=tail}
N 260 -280 220 -280 {lab=pb}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l22 lab=pb}
N 300 -280 300 -310 {lab=vdda}
T {tail 60 uA from vdda} 320 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -100 0 0 {name=M1 W=200 L=2 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 -130 200 -150 {lab=tail}
N 200 -70 200 -50 {lab=drive}
N 160 -100 120 -100 {lab=in}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l24 lab=drive}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l25 lab=in}
N 200 -100 200 -130 {lab=tail}
T {input pair, on the vrefs pin} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -100 0 1 {name=M2 W=200 L=2 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 400 -130 400 -150 {lab=tail}
N 400 -70 400 -50 {lab=load}
N 440 -100 480 -100 {lab=fb}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l27 lab=load}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l28 lab=fb}
N 400 -100 400 -130 {lab=tail}
T {matches M1} 460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 80 0 1 {name=M3 W=10 L=3 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 400 50 400 30 {lab=load}
N 400 110 400 130 {lab=vssa}
N 440 80 480 80 {lab=load}
C {devices/lab_pin.sym} 400 30 0 0 {name=l29 lab=load}
C {devices/lab_pin.sym} 400 130 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 480 80 0 1 {name=l31 lab=load}
N 400 80 380 80 {lab=vssa}
C {devices/lab_pin.sym} 380 80 0 0 {name=l32 lab=vssa}
T {mirror load on vssa} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 80 0 0 {name=M4 W=10 L=3 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 200 50 200 30 {lab=drive}
N 200 110 200 130 {lab=vssa}
N 160 80 120 80 {lab=load}
C {devices/lab_pin.sym} 200 30 0 1 {name=l33 lab=drive}
C {devices/lab_pin.sym} 200 130 0 1 {name=l34 lab=vssa}
C {devices/lab_pin.sym} 120 80 0 0 {name=l35 lab=load}
N 200 80 220 80 {lab=vssa}
C {devices/lab_pin.sym} 220 80 0 1 {name=l36 lab=vssa}
T {as M3} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -280 0 0 {name=M6 W=60 L=2 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -310 900 -330 {lab=vdda}
N 900 -250 900 -230 {lab=out}
N 860 -280 820 -280 {lab=pb}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l39 lab=pb}
N 900 -280 900 -310 {lab=vdda}
T {150 uA source, its gate on pb} 920 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 80 0 0 {name=M5 W=75 L=3 nf=15 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 50 900 30 {lab=out}
N 900 110 900 130 {lab=vssa}
N 860 80 820 80 {lab=drive}
C {devices/lab_pin.sym} 900 30 0 1 {name=l40 lab=out}
C {devices/lab_pin.sym} 900 130 0 1 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 820 80 0 0 {name=l42 lab=drive}
N 900 80 920 80 {lab=vssa}
C {devices/lab_pin.sym} 920 80 0 1 {name=l43 lab=vssa}
T {second stage sinks 150 uA and the shaper's returns} 920 120 0 0 0.2 0.2 {}
T {(up to 100 uA at 400 fC); at high frequency Cc ties out to vssa} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -140 0 0 {name=Rz W=1 L=8.5 model=res_high_po spiceprefix=X mult=1}
N 700 -170 700 -190 {lab=drive}
N 700 -110 700 -90 {lab=comp}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l44 lab=drive}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l45 lab=comp}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l46 lab=vssa}
T {nulling resistor, 3.1 kohm} 720 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Cc model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
N 700 -30 700 -50 {lab=comp}
N 700 30 700 50 {lab=out}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l47 lab=comp}
C {devices/lab_pin.sym} 700 50 0 1 {name=l48 lab=out}
T {Miller capacitor, 1.42 pF} 720 20 0 0 0.2 0.2 {}
