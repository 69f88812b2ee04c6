v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -150 400 -20 400 {lab=ibias}
N -20 400 20 400 {lab=ibias}
N 20 400 150 400 {lab=ibias}
N 20 400 20 470 {lab=ibias}
N -20 400 -20 500 {lab=ibias}
N 150 460 280 460 {lab=vbn}
N 280 460 280 490 {lab=vbn}
N 280 350 280 460 {lab=vbn}
N 280 350 440 350 {lab=vbn}
N 440 350 610 350 {lab=vbn}
N 610 350 780 350 {lab=vbn}
N 20 530 20 570 {lab=vssa}
N 20 500 20 530 {lab=vssa}
N 480 530 480 570 {lab=vssa}
N 480 500 480 530 {lab=vssa}
N 650 530 650 570 {lab=vssa}
N 650 500 650 530 {lab=vssa}
N 820 530 820 570 {lab=vssa}
N 820 500 820 530 {lab=vssa}
N 440 350 440 500 {lab=vbn}
N 610 350 610 500 {lab=vbn}
N 780 350 780 500 {lab=vbn}
N 480 440 480 470 {lab=itail}
N 650 440 650 470 {lab=icp}
N 280 550 280 570 {lab=vssa}
N -100 570 20 570 {lab=vssa}
N 20 570 280 570 {lab=vssa}
N 280 570 480 570 {lab=vssa}
N 480 570 650 570 {lab=vssa}
N 650 570 820 570 {lab=vssa}
N 820 570 1200 570 {lab=vssa}
N 820 60 820 470 {lab=vbp}
N 820 60 880 60 {lab=vbp}
N 880 60 950 60 {lab=vbp}
N 820 30 820 60 {lab=vbp}
N 780 0 780 60 {lab=vbp}
N 780 60 820 60 {lab=vbp}
N 950 120 950 150 {lab=vbpf}
N 950 150 1100 150 {lab=vbpf}
N 1100 150 1180 150 {lab=vbpf}
N 1180 150 1280 150 {lab=vbpf}
N 1280 150 1450 150 {lab=vbpf}
N 1450 150 1620 150 {lab=vbpf}
N 1620 150 1790 150 {lab=vbpf}
N 1790 150 1960 150 {lab=vbpf}
N 1960 150 2130 150 {lab=vbpf}
N 2130 150 2300 150 {lab=vbpf}
N 1180 120 1180 150 {lab=vbpf}
N 1180 -70 1180 60 {lab=vdda}
N 820 -70 820 -30 {lab=vdda}
N 820 -30 820 0 {lab=vdda}
N 1320 -70 1320 -30 {lab=vdda}
N 1320 -30 1320 0 {lab=vdda}
N 1490 -70 1490 -30 {lab=vdda}
N 1490 -30 1490 0 {lab=vdda}
N 1660 -70 1660 -30 {lab=vdda}
N 1660 -30 1660 0 {lab=vdda}
N 1830 -70 1830 -30 {lab=vdda}
N 1830 -30 1830 0 {lab=vdda}
N 2000 -70 2000 -30 {lab=vdda}
N 2000 -30 2000 0 {lab=vdda}
N 2170 -70 2170 -30 {lab=vdda}
N 2170 -30 2170 0 {lab=vdda}
N 2340 -70 2340 -30 {lab=vdda}
N 2340 -30 2340 0 {lab=vdda}
N 1280 0 1280 150 {lab=vbpf}
N 1320 30 1320 60 {lab=isink}
N 1450 0 1450 150 {lab=vbpf}
N 1490 30 1490 60 {lab=icn}
N 1620 0 1620 150 {lab=vbpf}
N 1660 30 1660 60 {lab=ibn_pz}
N 1790 0 1790 150 {lab=vbpf}
N 1830 30 1830 60 {lab=ibn_sk1}
N 1960 0 1960 150 {lab=vbpf}
N 2000 30 2000 60 {lab=ibn_sk2}
N 2130 0 2130 150 {lab=vbpf}
N 2170 30 2170 60 {lab=ibn_buf}
N 2300 0 2300 150 {lab=vbpf}
N 2340 30 2340 60 {lab=ibn_ref}
N 720 -70 820 -70 {lab=vdda}
N 820 -70 1180 -70 {lab=vdda}
N 1180 -70 1320 -70 {lab=vdda}
N 1320 -70 1490 -70 {lab=vdda}
N 1490 -70 1660 -70 {lab=vdda}
N 1660 -70 1830 -70 {lab=vdda}
N 1830 -70 2000 -70 {lab=vdda}
N 2000 -70 2170 -70 {lab=vdda}
N 2170 -70 2340 -70 {lab=vdda}
N 1150 300 1320 300 {lab=vref}
N 1320 300 1470 300 {lab=vref}
N 1470 300 1620 300 {lab=vref}
N 1620 300 1770 300 {lab=vref}
N 1320 300 1320 330 {lab=vref}
N 1320 330 1320 360 {lab=vref}
N 1280 360 1280 420 {lab=vgf}
N 1320 390 1320 420 {lab=vgf}
N 1470 300 1470 330 {lab=vref}
N 1470 330 1470 360 {lab=vref}
N 1430 360 1430 420 {lab=vgf}
N 1470 390 1470 420 {lab=vgf}
N 1620 300 1620 330 {lab=vref}
N 1620 330 1620 360 {lab=vref}
N 1580 360 1580 420 {lab=vgf}
N 1620 390 1620 420 {lab=vgf}
N 1770 300 1770 330 {lab=vref}
N 1770 330 1770 360 {lab=vref}
N 1730 360 1730 420 {lab=vgf}
N 1770 390 1770 420 {lab=vgf}
N 1280 420 1320 420 {lab=vgf}
N 1320 420 1430 420 {lab=vgf}
N 1430 420 1470 420 {lab=vgf}
N 1470 420 1580 420 {lab=vgf}
N 1580 420 1620 420 {lab=vgf}
N 1620 420 1730 420 {lab=vgf}
N 1730 420 1770 420 {lab=vgf}
N 1770 420 1900 420 {lab=vgf}
N 1900 420 2050 420 {lab=vgf}
N 1900 480 1900 510 {lab=vgf_hold}
N 1900 510 2000 510 {lab=vgf_hold}
N 2000 510 2120 510 {lab=vgf_hold}
N 2120 510 2250 510 {lab=vgf_hold}
N 1200 570 2000 570 {lab=vssa}
N 2000 570 2120 570 {lab=vssa}
C {devices/iopin.sym} -150 400 0 1 {name=p1 lab=ibias}
C {devices/ipin.sym} 1150 300 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 2050 420 0 0 {name=p3 lab=vgf}
C {devices/iopin.sym} 2250 510 0 0 {name=p14 lab=vgf_hold}
C {devices/iopin.sym} 2340 60 0 0 {name=p15 lab=ibn_ref}
C {devices/iopin.sym} 480 440 0 0 {name=p4 lab=itail}
C {devices/iopin.sym} 1320 60 0 0 {name=p5 lab=isink}
C {devices/iopin.sym} 1490 60 0 0 {name=p6 lab=icn}
C {devices/iopin.sym} 650 440 0 0 {name=p7 lab=icp}
C {devices/iopin.sym} 1660 60 0 0 {name=p8 lab=ibn_pz}
C {devices/iopin.sym} 1830 60 0 0 {name=p9 lab=ibn_sk1}
C {devices/iopin.sym} 2000 60 0 0 {name=p10 lab=ibn_sk2}
C {devices/iopin.sym} 2170 60 0 0 {name=p11 lab=ibn_buf}
C {devices/iopin.sym} 720 -70 0 1 {name=p12 lab=vdda}
C {devices/iopin.sym} -100 570 0 1 {name=p13 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=Mn0 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master diode, 10 uA, about 1 V} -20 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 500 0 0 {name=Mn1 W=7.6 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {19 uA to the tail reference} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 630 500 0 0 {name=Mn2 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, PMOS cascode gate} 610 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=Mn3 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA into the PMOS master} 780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=Mp0 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PMOS master diode, 10 uA} 780 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=Mp1 W=18.8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {23.5 uA to the sink reference} 1280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1470 0 0 0 {name=Mp2 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, NMOS cascode gate} 1450 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 0 0 0 {name=Mp3 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, follower} 1620 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1810 0 0 0 {name=Mp4 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, first Sallen-Key} 1790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 0 0 0 {name=Mp5 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, second Sallen-Key} 1960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2150 0 0 0 {name=Mp6 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, output buffer} 2130 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 360 0 0 {name=Mr1 W=350 L=4 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Mf replica in a well on vref, W/L 875 times Mf's: Mf stays
in weak-inversion saturation from 10 nA of leakage} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 360 0 0 {name=Mr2 W=350 L=4 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 360 0 0 {name=Mr3 W=350 L=4 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 360 0 0 {name=Mr4 W=350 L=4 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 150 430 0 0 {name=Rfn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
T {NMOS mirror filter, 500 kohm} 50 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 520 0 0 {name=Cfn model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
T {20 pF: 16 kHz, master noise kept out of the shaping band} 130 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 90 0 0 {name=Rfp W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
T {PMOS mirror filter, 500 kohm} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 90 2 0 {name=Cfp model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
T {20 pF, 16 kHz} 1130 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 540 0 0 {name=Cw_vgf_hold value=100f m=1}
T {gate line to Mf and cr_pz, 600 um met2} 2200 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 450 0 0 {name=Rh W=1 L=2400 model=res_high_po spiceprefix=X mult=1}
T {800 kohm: with Ch, 40 us, so the charge that a hit puts on the gates hardly reaches the shared pin} 2010 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 540 0 0 {name=Ch model=cap_mim_m3_1 W=25 L=25 MF=40 spiceprefix=X}
T {50 pF to vssa, not vref: the gates' 0.35 pC at 400 fC moves the line by 7 mV and stays off the CSA reference} 1700 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 0 0 0 {name=Mp7 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, shaper reference buffer} 2300 -110 0 0 0.2 0.2 {}
T {Bias: master mirror, reference currents, Mf replica and held gate line} -150 -220 0 0 0.35 0.35 {}
C {devices/lab_pin.sym} 130 430 0 0 {name=l1 lab=vssa}
C {devices/lab_wire.sym} 280 460 0 0 {name=l2 lab=vbn}
C {devices/lab_wire.sym} 880 60 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 930 90 0 0 {name=l4 lab=vssa}
C {devices/lab_wire.sym} 1100 150 0 0 {name=l5 lab=vbpf}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l6 lab=vssa}
