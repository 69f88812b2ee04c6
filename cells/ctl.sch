v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -150 80 0 0 0.2 0.2 {}
T {drives the switch gates} 170 80 0 0 0.2 0.2 {}
T {Range and trim buffers with complements} -200 -230 0 0 0.35 0.35 {}
N 20 -20 20 0 {lab=sel800_b}
N 20 0 20 20 {lab=sel800_b}
N -20 -50 -20 0 {lab=range}
N -20 0 -20 50 {lab=range}
N 20 -80 20 -50 {lab=vdda}
N 20 50 20 80 {lab=vssa}
N 20 -100 20 -80 {lab=vdda}
N 20 80 20 100 {lab=vssa}
N 340 -20 340 0 {lab=sel800}
N 340 0 340 20 {lab=sel800}
N 300 -50 300 0 {lab=sel800_b}
N 300 0 300 50 {lab=sel800_b}
N 340 -80 340 -50 {lab=vdda}
N 340 50 340 80 {lab=vssa}
N 340 -100 340 -80 {lab=vdda}
N 340 80 340 100 {lab=vssa}
N -140 0 -20 0 {lab=range}
N 20 0 160 0 {lab=sel800_b}
N 160 0 300 0 {lab=sel800_b}
N 160 0 160 150 {lab=sel800_b}
N 160 150 620 150 {lab=sel800_b}
N 340 0 620 0 {lab=sel800}
N 20 360 20 380 {lab=t2_b}
N 20 380 20 400 {lab=t2_b}
N -20 330 -20 380 {lab=trim2}
N -20 380 -20 430 {lab=trim2}
N 20 300 20 330 {lab=vdda}
N 20 430 20 460 {lab=vssa}
N 20 280 20 300 {lab=vdda}
N 20 460 20 480 {lab=vssa}
N 340 360 340 380 {lab=t2}
N 340 380 340 400 {lab=t2}
N 300 330 300 380 {lab=t2_b}
N 300 380 300 430 {lab=t2_b}
N 340 300 340 330 {lab=vdda}
N 340 430 340 460 {lab=vssa}
N 340 280 340 300 {lab=vdda}
N 340 460 340 480 {lab=vssa}
N -140 380 -20 380 {lab=trim2}
N 20 380 160 380 {lab=t2_b}
N 160 380 300 380 {lab=t2_b}
N 160 380 160 530 {lab=t2_b}
N 160 530 620 530 {lab=t2_b}
N 340 380 620 380 {lab=t2}
N 20 740 20 760 {lab=t1_b}
N 20 760 20 780 {lab=t1_b}
N -20 710 -20 760 {lab=trim1}
N -20 760 -20 810 {lab=trim1}
N 20 680 20 710 {lab=vdda}
N 20 810 20 840 {lab=vssa}
N 20 660 20 680 {lab=vdda}
N 20 840 20 860 {lab=vssa}
N 340 740 340 760 {lab=t1}
N 340 760 340 780 {lab=t1}
N 300 710 300 760 {lab=t1_b}
N 300 760 300 810 {lab=t1_b}
N 340 680 340 710 {lab=vdda}
N 340 810 340 840 {lab=vssa}
N 340 660 340 680 {lab=vdda}
N 340 840 340 860 {lab=vssa}
N -140 760 -20 760 {lab=trim1}
N 20 760 160 760 {lab=t1_b}
N 160 760 300 760 {lab=t1_b}
N 160 760 160 910 {lab=t1_b}
N 160 910 620 910 {lab=t1_b}
N 340 760 620 760 {lab=t1}
N 20 1120 20 1140 {lab=t0_b}
N 20 1140 20 1160 {lab=t0_b}
N -20 1090 -20 1140 {lab=trim0}
N -20 1140 -20 1190 {lab=trim0}
N 20 1060 20 1090 {lab=vdda}
N 20 1190 20 1220 {lab=vssa}
N 20 1040 20 1060 {lab=vdda}
N 20 1220 20 1240 {lab=vssa}
N 340 1120 340 1140 {lab=t0}
N 340 1140 340 1160 {lab=t0}
N 300 1090 300 1140 {lab=t0_b}
N 300 1140 300 1190 {lab=t0_b}
N 340 1060 340 1090 {lab=vdda}
N 340 1190 340 1220 {lab=vssa}
N 340 1040 340 1060 {lab=vdda}
N 340 1220 340 1240 {lab=vssa}
N -140 1140 -20 1140 {lab=trim0}
N 20 1140 160 1140 {lab=t0_b}
N 160 1140 300 1140 {lab=t0_b}
N 160 1140 160 1290 {lab=t0_b}
N 160 1290 620 1290 {lab=t0_b}
N 340 1140 620 1140 {lab=t0}
N -200 -300 -160 -300 {lab=vdda}
N -200 1340 -160 1340 {lab=vssa}
C {devices/ipin.sym} -140 0 0 0 {name=p1 lab=range}
C {devices/ipin.sym} -140 380 0 0 {name=p2 lab=trim2}
C {devices/ipin.sym} -140 760 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -140 1140 0 0 {name=p4 lab=trim0}
C {devices/opin.sym} 620 0 0 0 {name=p5 lab=sel800}
C {devices/opin.sym} 620 150 0 0 {name=p6 lab=sel800_b}
C {devices/opin.sym} 620 380 0 0 {name=p7 lab=t2}
C {devices/opin.sym} 620 530 0 0 {name=p8 lab=t2_b}
C {devices/opin.sym} 620 760 0 0 {name=p9 lab=t1}
C {devices/opin.sym} 620 910 0 0 {name=p10 lab=t1_b}
C {devices/opin.sym} 620 1140 0 0 {name=p11 lab=t0}
C {devices/opin.sym} 620 1290 0 0 {name=p12 lab=t0_b}
C {devices/iopin.sym} -200 -300 0 1 {name=p13 lab=vdda}
C {devices/iopin.sym} -200 1340 0 1 {name=p14 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 50 0 0 {name=MnRangea W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -50 0 0 {name=MpRangea W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 50 0 0 {name=MnRangeb W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -50 0 0 {name=MpRangeb W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 430 0 0 {name=MnTrim2a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 330 0 0 {name=MpTrim2a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 430 0 0 {name=MnTrim2b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 330 0 0 {name=MpTrim2b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 810 0 0 {name=MnTrim1a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 710 0 0 {name=MpTrim1a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 810 0 0 {name=MnTrim1b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 710 0 0 {name=MpTrim1b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1190 0 0 {name=MnTrim0a W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1090 0 0 {name=MpTrim0a W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1190 0 0 {name=MnTrim0b W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1090 0 0 {name=MpTrim0b W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 20 -100 0 0 {name=l1 lab=vdda global=false}
C {devices/gnd.sym} 20 100 0 0 {name=l2 lab=vssa global=false}
C {devices/vdd.sym} 340 -100 0 0 {name=l3 lab=vdda global=false}
C {devices/gnd.sym} 340 100 0 0 {name=l4 lab=vssa global=false}
C {devices/vdd.sym} 20 280 0 0 {name=l5 lab=vdda global=false}
C {devices/gnd.sym} 20 480 0 0 {name=l6 lab=vssa global=false}
C {devices/vdd.sym} 340 280 0 0 {name=l7 lab=vdda global=false}
C {devices/gnd.sym} 340 480 0 0 {name=l8 lab=vssa global=false}
C {devices/vdd.sym} 20 660 0 0 {name=l9 lab=vdda global=false}
C {devices/gnd.sym} 20 860 0 0 {name=l10 lab=vssa global=false}
C {devices/vdd.sym} 340 660 0 0 {name=l11 lab=vdda global=false}
C {devices/gnd.sym} 340 860 0 0 {name=l12 lab=vssa global=false}
C {devices/vdd.sym} 20 1040 0 0 {name=l13 lab=vdda global=false}
C {devices/gnd.sym} 20 1240 0 0 {name=l14 lab=vssa global=false}
C {devices/vdd.sym} 340 1040 0 0 {name=l15 lab=vdda global=false}
C {devices/gnd.sym} 340 1240 0 0 {name=l16 lab=vssa global=false}
C {devices/vdd.sym} -160 -300 0 0 {name=l17 lab=vdda global=false}
C {devices/gnd.sym} -160 1340 0 0 {name=l18 lab=vssa global=false}
