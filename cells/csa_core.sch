v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=tail}
N 20 -30 20 0 {lab=tail}
N 20 30 20 60 {lab=f1}
N -20 0 -20 110 {lab=in}
N 720 -60 720 -30 {lab=tail}
N 720 -30 720 0 {lab=tail}
N 720 30 720 60 {lab=f2}
N 760 0 760 110 {lab=vref}
N 160 -60 160 -30 {lab=tail}
N 160 -30 160 0 {lab=tail}
N 160 30 160 60 {lab=f1}
N 120 0 120 110 {lab=in}
N 860 -60 860 -30 {lab=tail}
N 860 -30 860 0 {lab=tail}
N 860 30 860 60 {lab=f2}
N 900 0 900 110 {lab=vref}
N 300 -60 300 -30 {lab=tail}
N 300 -30 300 0 {lab=tail}
N 300 30 300 60 {lab=f1}
N 260 0 260 110 {lab=in}
N 1000 -60 1000 -30 {lab=tail}
N 1000 -30 1000 0 {lab=tail}
N 1000 30 1000 60 {lab=f2}
N 1040 0 1040 110 {lab=vref}
N 440 -60 440 -30 {lab=tail}
N 440 -30 440 0 {lab=tail}
N 440 30 440 60 {lab=f1}
N 400 0 400 110 {lab=in}
N 1140 -60 1140 -30 {lab=tail}
N 1140 -30 1140 0 {lab=tail}
N 1140 30 1140 60 {lab=f2}
N 1180 0 1180 110 {lab=vref}
N 20 180 20 210 {lab=tail}
N 20 210 20 240 {lab=tail}
N 20 270 20 300 {lab=f1}
N -20 240 -20 350 {lab=in}
N 720 180 720 210 {lab=tail}
N 720 210 720 240 {lab=tail}
N 720 270 720 300 {lab=f2}
N 760 240 760 350 {lab=vref}
N 160 180 160 210 {lab=tail}
N 160 210 160 240 {lab=tail}
N 160 270 160 300 {lab=f1}
N 120 240 120 350 {lab=in}
N 860 180 860 210 {lab=tail}
N 860 210 860 240 {lab=tail}
N 860 270 860 300 {lab=f2}
N 900 240 900 350 {lab=vref}
N 300 180 300 210 {lab=tail}
N 300 210 300 240 {lab=tail}
N 300 270 300 300 {lab=f1}
N 260 240 260 350 {lab=in}
N 1000 180 1000 210 {lab=tail}
N 1000 210 1000 240 {lab=tail}
N 1000 270 1000 300 {lab=f2}
N 1040 240 1040 350 {lab=vref}
N 440 180 440 210 {lab=tail}
N 440 210 440 240 {lab=tail}
N 440 270 440 300 {lab=f1}
N 400 240 400 350 {lab=in}
N 1140 180 1140 210 {lab=tail}
N 1140 210 1140 240 {lab=tail}
N 1140 270 1140 300 {lab=f2}
N 1180 240 1180 350 {lab=vref}
N 20 -60 160 -60 {lab=tail}
N 160 -60 300 -60 {lab=tail}
N 300 -60 440 -60 {lab=tail}
N 440 -60 580 -60 {lab=tail}
N 580 -60 720 -60 {lab=tail}
N 720 -60 860 -60 {lab=tail}
N 860 -60 1000 -60 {lab=tail}
N 1000 -60 1140 -60 {lab=tail}
N 580 -120 580 -60 {lab=tail}
N -160 110 -60 110 {lab=in}
N -60 110 -20 110 {lab=in}
N -20 110 120 110 {lab=in}
N 120 110 260 110 {lab=in}
N 260 110 400 110 {lab=in}
N 760 110 900 110 {lab=vref}
N 900 110 1040 110 {lab=vref}
N 1040 110 1180 110 {lab=vref}
N 1180 110 1240 110 {lab=vref}
N 20 60 160 60 {lab=f1}
N 160 60 300 60 {lab=f1}
N 300 60 440 60 {lab=f1}
N 440 60 550 60 {lab=f1}
N 550 60 550 300 {lab=f1}
N 550 300 550 450 {lab=f1}
N 550 450 1720 450 {lab=f1}
N 610 60 720 60 {lab=f2}
N 720 60 860 60 {lab=f2}
N 860 60 1000 60 {lab=f2}
N 1000 60 1140 60 {lab=f2}
N 610 60 610 300 {lab=f2}
N 610 300 610 420 {lab=f2}
N 610 420 1220 420 {lab=f2}
N 1220 420 1470 420 {lab=f2}
N 20 180 160 180 {lab=tail}
N 160 180 300 180 {lab=tail}
N 300 180 440 180 {lab=tail}
N 720 180 860 180 {lab=tail}
N 860 180 1000 180 {lab=tail}
N 1000 180 1140 180 {lab=tail}
N -20 350 120 350 {lab=in}
N 120 350 260 350 {lab=in}
N 260 350 400 350 {lab=in}
N 760 350 900 350 {lab=vref}
N 900 350 1040 350 {lab=vref}
N 1040 350 1180 350 {lab=vref}
N 20 300 160 300 {lab=f1}
N 160 300 300 300 {lab=f1}
N 300 300 440 300 {lab=f1}
N 440 300 550 300 {lab=f1}
N 610 300 720 300 {lab=f2}
N 720 300 860 300 {lab=f2}
N 860 300 1000 300 {lab=f2}
N 1000 300 1140 300 {lab=f2}
N 1470 260 1470 310 {lab=o2}
N 1470 310 1470 360 {lab=o2}
N 1720 260 1720 320 {lab=out}
N 1720 320 1720 390 {lab=out}
N 1470 160 1470 200 {lab=p2}
N 1720 160 1720 200 {lab=p1}
N 1470 230 1570 230 {lab=vdda}
N 1720 230 1820 230 {lab=vdda}
N 1470 390 1570 390 {lab=vssa}
N 1720 420 1820 420 {lab=vssa}
N 1220 380 1220 420 {lab=f2}
N 1720 450 1720 490 {lab=f1}
N 1470 310 1560 310 {lab=o2}
N 1350 230 1430 230 {lab=vbpc}
N 1350 390 1430 390 {lab=vbnc}
N 1720 320 1960 320 {lab=out}
N 1960 320 2080 320 {lab=out}
N 1960 320 1960 350 {lab=out}
N 1960 410 1960 450 {lab=vssa}
N 1520 -290 1520 -260 {lab=fb}
N 1520 -320 1520 -290 {lab=fb}
N 1520 -320 1800 -320 {lab=fb}
N 1800 -320 1900 -320 {lab=fb}
N 1800 -320 1800 -290 {lab=fb}
N 1520 -230 1520 -200 {lab=in}
N 1800 -230 1800 -200 {lab=in}
N -60 -200 1520 -200 {lab=in}
N 1520 -200 1800 -200 {lab=in}
N -60 -200 -60 110 {lab=in}
N 1400 -260 1480 -260 {lab=vgf}
C {devices/iopin.sym} -160 110 0 1 {name=p1 lab=in}
C {devices/ipin.sym} 1240 110 0 1 {name=p2 lab=vref}
C {devices/ipin.sym} 1400 -260 0 0 {name=p3 lab=vgf}
C {devices/ipin.sym} 1350 390 0 0 {name=p4 lab=vbnc}
C {devices/ipin.sym} 1350 230 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} 2080 320 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 1900 -320 0 0 {name=p7 lab=fb}
C {devices/iopin.sym} 580 -120 0 0 {name=p8 lab=tail}
C {devices/iopin.sym} 1720 490 0 0 {name=p9 lab=f1}
C {devices/iopin.sym} 1220 380 0 0 {name=p10 lab=f2}
C {devices/iopin.sym} 1560 310 0 0 {name=p11 lab=o2}
C {devices/iopin.sym} 1720 160 0 0 {name=p12 lab=p1}
C {devices/iopin.sym} 1470 160 0 0 {name=p13 lab=p2}
C {devices/iopin.sym} 1820 230 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} 1820 420 0 0 {name=p15 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1a W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair finger, 8 x 1 mm a side: gm 31 mS at 1.8 mA, L 1 um for gds and 1/f} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 0 0 0 {name=M1b W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 0 0 0 {name=M1c W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=M1d W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=M1e W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 240 0 0 {name=M1f W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 240 0 0 {name=M1g W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 240 0 0 {name=M1h W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 0 0 1 {name=M2a W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference finger, same as M1} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 1 {name=M2b W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 0 0 1 {name=M2c W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 1 {name=M2d W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 240 0 1 {name=M2e W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 240 0 1 {name=M2f W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 240 0 1 {name=M2g W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 240 0 1 {name=M2h W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 420 0 0 {name=M3 W=200 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {folding cascode, 0.55 mA: short L keeps the fold pole high for 60 deg at 0 pF} 1560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 390 0 0 {name=M4 W=200 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M3} 1490 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 230 0 0 {name=M5 W=300 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode, 0.55 mA, gm ro for 95 dB} 1750 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 230 0 0 {name=M6 W=300 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M5} 1490 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -260 2 0 {name=Cf model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
T {1 pF: 0.7 mV/fC at 800 ns with the gain of 4} 1830 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -260 0 0 {name=Mf W=8 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {feedback resistor, 160 um2, own well on fb: about 1 Mohm at 100 nA} 1040 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 380 0 0 {name=Cc model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
T {2 pF: 59 deg at 0 pF and tt with the lighter load mirror, rise 80 ns (10-90) at 270 pF} 1990 480 0 0 0.2 0.2 {}
T {CSA core: PMOS pair, folded cascode, feedback} -160 -420 0 0 0.35 0.35 {}
C {devices/lab_pin.sym} 20 180 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 350 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l4 lab=vref}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 1570 390 0 1 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l7 lab=vbpc}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l8 lab=vbnc}
C {devices/lab_pin.sym} 1960 450 0 1 {name=l9 lab=vssa}
