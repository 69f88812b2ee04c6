v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail reference, 1/188 at the tail's own Vds, 19 uA: 3.6 mA} -230 80 0 0 0.2 0.2 {}
T {tail gate filter, 500 kohm, body on the vdda well} 110 186 0 0 0.2 0.2 {}
T {40 pF to vdda: 6 kHz, and the gate follows vdda within 0.2 %} 330 100 0 0 0.2 0.2 {}
T {gate line along the tail, 300 um met2 over its vdda well} 480 330 0 0 0.2 0.2 {}
T {tail 8 x 0.45 mA, drains on the cascode} 700 80 0 0 0.2 0.2 {}
T {mirror gate line, 200 um met2} 260 610 0 0 0.2 0.2 {}
T {folded branch 0.55 mA: narrow, so the mirror node stays light for csa_pm, Rp sets the noise} 480 675 0 0 0.2 0.2 {}
T {480 ohm, 0.26 V: low source noise, and room for
the folding cascode M4 at ss and -20 C} 760 435 0 0 0.2 0.2 {}
T {matches Rp1} 1300 435 0 0 0.2 0.2 {}
T {80 kohm: 0.8 V below vdda} 300 830 0 0 0.2 0.2 {}
T {M5 replica at 10 uA} -30 920 0 0 0.2 0.2 {}
T {500 kohm filter} 495 1103 0 0 0.2 0.2 {}
T {10 pF, 32 kHz corner} 790 1065 0 0 0.2 0.2 {}
T {M3 replica at 10 uA} -30 1290 0 0 0.2 0.2 {}
T {95 kohm: fold node at 0.95 V} 300 1360 0 0 0.2 0.2 {}
T {500 kohm filter: the 95 kohm is 40 nV/rtHz} 495 1313 0 0 0.2 0.2 {}
T {10 pF, 32 kHz corner} 790 1395 0 0 0.2 0.2 {}
T {sink reference, 1/100, 23.5 uA} -90 1650 0 0 0.2 0.2 {}
T {30 kohm, 100 x Rn1} 300 1770 0 0 0.2 0.2 {}
T {sink gate filter} 495 1715 0 0 0.2 0.2 {}
T {20 pF filter} 770 1795 0 0 0.2 0.2 {}
T {bleeding sink, 2.35 mA a side, Vdsat 0.2 V} 980 1535 0 0 0.2 0.2 {}
T {300 ohm, 0.7 V: sink noise 4kT/R, 0.12 mA/um} 1405 1810 0 0 0.2 0.2 {}
T {matches Rn1} 2265 1810 0 0 0.2 0.2 {}
T {CSA load: tail, bleeding sinks, folded-branch sources, cascode bias} -300 -230 0 0 0.35 0.35 {}
N -20 -30 -20 0 {lab=vdda}
N -20 -50 -20 -30 {lab=vdda}
N -300 60 -20 60 {lab=itail}
N -20 60 20 60 {lab=itail}
N 20 60 100 60 {lab=itail}
N 100 180 100 210 {lab=vbtf}
N 300 100 300 120 {lab=vdda}
N 300 180 300 210 {lab=vbtf}
N 460 210 460 240 {lab=vbtf}
N 100 210 300 210 {lab=vbtf}
N 300 210 460 210 {lab=vbtf}
N 460 210 560 210 {lab=vbtf}
N 720 -30 720 0 {lab=vdda}
N 720 -50 720 -30 {lab=vdda}
N 720 30 720 60 {lab=tc}
N 910 -30 910 0 {lab=vdda}
N 910 -50 910 -30 {lab=vdda}
N 910 30 910 60 {lab=tc}
N 1100 -30 1100 0 {lab=vdda}
N 1100 -50 1100 -30 {lab=vdda}
N 1100 30 1100 60 {lab=tc}
N 1290 -30 1290 0 {lab=vdda}
N 1290 -50 1290 -30 {lab=vdda}
N 1290 30 1290 60 {lab=tc}
N 1480 -30 1480 0 {lab=vdda}
N 1480 -50 1480 -30 {lab=vdda}
N 1480 30 1480 60 {lab=tc}
N 1670 -30 1670 0 {lab=vdda}
N 1670 -50 1670 -30 {lab=vdda}
N 1670 30 1670 60 {lab=tc}
N 1860 -30 1860 0 {lab=vdda}
N 1860 -50 1860 -30 {lab=vdda}
N 1860 30 1860 60 {lab=tc}
N 2050 -30 2050 0 {lab=vdda}
N 2050 -50 2050 -30 {lab=vdda}
N 2050 30 2050 60 {lab=tc}
N 720 60 910 60 {lab=tc}
N 910 60 1100 60 {lab=tc}
N 1100 60 1290 60 {lab=tc}
N 1290 60 1480 60 {lab=tc}
N 1480 60 1670 60 {lab=tc}
N 1670 60 1860 60 {lab=tc}
N 1860 60 2050 60 {lab=tc}
N 200 560 200 590 {lab=o2}
N 200 650 200 670 {lab=vssa}
N 660 400 660 420 {lab=vdda}
N 660 480 660 500 {lab=s1}
N 520 500 660 500 {lab=s1}
N 660 500 800 500 {lab=s1}
N 520 500 520 530 {lab=s1}
N 800 500 800 530 {lab=s1}
N 520 560 660 560 {lab=vdda}
N 660 560 800 560 {lab=vdda}
N 520 590 520 620 {lab=p1}
N 800 590 800 620 {lab=p1}
N 520 620 800 620 {lab=p1}
N 800 620 800 660 {lab=p1}
N 800 660 2700 660 {lab=p1}
N 1200 400 1200 420 {lab=vdda}
N 1200 480 1200 500 {lab=s2}
N 1060 500 1200 500 {lab=s2}
N 1200 500 1340 500 {lab=s2}
N 1060 500 1060 530 {lab=s2}
N 1340 500 1340 530 {lab=s2}
N 1060 560 1200 560 {lab=vdda}
N 1200 560 1340 560 {lab=vdda}
N 1060 590 1060 620 {lab=p2}
N 1340 590 1340 620 {lab=p2}
N 1060 620 1340 620 {lab=p2}
N 1340 620 2700 620 {lab=p2}
N -300 560 200 560 {lab=o2}
N 200 560 480 560 {lab=o2}
N 840 560 1020 560 {lab=o2}
N 200 790 200 810 {lab=vdda}
N 200 870 200 910 {lab=ncp}
N 200 940 310 940 {lab=vdda}
N -300 1000 160 1000 {lab=icp}
N 160 940 160 1000 {lab=icp}
N 160 1000 200 1000 {lab=icp}
N 200 970 200 1000 {lab=icp}
N 200 1000 480 1000 {lab=icp}
N 480 1000 480 1040 {lab=icp}
N 680 1020 680 1040 {lab=vdda}
N 480 1100 480 1130 {lab=vbpc}
N 680 1100 680 1130 {lab=vbpc}
N 480 1130 680 1130 {lab=vbpc}
N 680 1130 2700 1130 {lab=vbpc}
N 200 1270 310 1270 {lab=vssa}
N -300 1210 160 1210 {lab=icn}
N 160 1210 160 1270 {lab=icn}
N 160 1210 200 1210 {lab=icn}
N 200 1210 200 1240 {lab=icn}
N 200 1300 200 1340 {lab=ncn}
N 200 1400 200 1420 {lab=vssa}
N 200 1210 480 1210 {lab=icn}
N 480 1210 480 1250 {lab=icn}
N 680 1430 680 1450 {lab=vssa}
N 480 1310 480 1340 {lab=vbnc}
N 680 1340 680 1370 {lab=vbnc}
N 480 1340 680 1340 {lab=vbnc}
N 680 1340 2700 1340 {lab=vbnc}
N 200 1670 310 1670 {lab=vssa}
N -300 1610 160 1610 {lab=isink}
N 160 1610 160 1670 {lab=isink}
N 160 1610 200 1610 {lab=isink}
N 200 1610 200 1640 {lab=isink}
N 200 1700 200 1740 {lab=nr}
N 200 1800 200 1820 {lab=vssa}
N 200 1610 480 1610 {lab=isink}
N 480 1610 480 1650 {lab=isink}
N 660 1830 660 1850 {lab=vssa}
N 480 1710 480 1740 {lab=vbnf}
N 660 1740 660 1770 {lab=vbnf}
N 480 1740 660 1740 {lab=vbnf}
N 660 1740 760 1740 {lab=vbnf}
N 1020 1670 1130 1670 {lab=vssa}
N 1020 1570 1020 1640 {lab=f1}
N 1020 1700 1020 1730 {lab=n1}
N 1300 1670 1410 1670 {lab=vssa}
N 1300 1570 1300 1640 {lab=f1}
N 1300 1700 1300 1730 {lab=n1}
N 1580 1670 1690 1670 {lab=vssa}
N 1580 1570 1580 1640 {lab=f1}
N 1580 1700 1580 1730 {lab=n1}
N 1300 1850 1300 1870 {lab=vssa}
N 1020 1730 1300 1730 {lab=n1}
N 1300 1730 1580 1730 {lab=n1}
N 1300 1730 1300 1790 {lab=n1}
N 1020 1570 1300 1570 {lab=f1}
N 1300 1570 1580 1570 {lab=f1}
N 1580 1570 2700 1570 {lab=f1}
N 1880 1670 1990 1670 {lab=vssa}
N 1880 1610 1880 1640 {lab=f2}
N 1880 1700 1880 1730 {lab=n2}
N 2160 1670 2270 1670 {lab=vssa}
N 2160 1610 2160 1640 {lab=f2}
N 2160 1700 2160 1730 {lab=n2}
N 2440 1670 2550 1670 {lab=vssa}
N 2440 1610 2440 1640 {lab=f2}
N 2440 1700 2440 1730 {lab=n2}
N 2160 1850 2160 1870 {lab=vssa}
N 1880 1730 2160 1730 {lab=n2}
N 2160 1730 2440 1730 {lab=n2}
N 2160 1730 2160 1790 {lab=n2}
N 1880 1610 2160 1610 {lab=f2}
N 2160 1610 2440 1610 {lab=f2}
N 2440 1610 2700 1610 {lab=f2}
N -300 -280 -260 -280 {lab=vdda}
N -300 1930 -260 1930 {lab=vssa}
C {devices/iopin.sym} -300 60 0 0 {name=p1 lab=itail}
C {devices/iopin.sym} -300 1610 0 0 {name=p2 lab=isink}
C {devices/iopin.sym} -300 1210 0 0 {name=p3 lab=icn}
C {devices/iopin.sym} -300 1000 0 0 {name=p4 lab=icp}
C {devices/iopin.sym} 2700 60 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 2700 1570 0 0 {name=p6 lab=f1}
C {devices/iopin.sym} 2700 1610 0 0 {name=p7 lab=f2}
C {devices/iopin.sym} -300 560 0 0 {name=p8 lab=o2}
C {devices/iopin.sym} 2700 660 0 0 {name=p9 lab=p1}
C {devices/iopin.sym} 2700 620 0 0 {name=p10 lab=p2}
C {devices/opin.sym} 2700 1340 0 0 {name=p11 lab=vbnc}
C {devices/opin.sym} 2700 1130 0 0 {name=p12 lab=vbpc}
C {devices/iopin.sym} -300 -280 0 1 {name=p13 lab=vdda}
C {devices/iopin.sym} -300 1930 0 1 {name=p14 lab=vssa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=Mta W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 890 0 0 0 {name=Mtb W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=Mtc W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1270 0 0 0 {name=Mtd W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 0 0 0 {name=Mte W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 0 0 0 {name=Mtf W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 0 0 0 {name=Mtg W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2030 0 0 0 {name=Mth W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 1 {name=Mtr W=42.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=Rft W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 2 1 {name=Cft model=cap_mim_m3_1 W=25 L=25 MF=32 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1670 0 0 {name=Mn1a W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1670 0 0 {name=Mn1b W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1670 0 0 {name=Mn1c W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1300 1820 0 0 {name=Rn1 W=20 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 1670 0 0 {name=Mn2a W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 1670 0 0 {name=Mn2b W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 1670 0 0 {name=Mn2c W=800 L=1 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2160 1820 0 0 {name=Rn2 W=20 L=17.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 1670 0 0 {name=Mnr W=24 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 200 1770 0 0 {name=Rnr W=2 L=185 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 1680 0 0 {name=Rfn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1800 0 0 {name=Cfn model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 560 0 0 {name=Mp1a W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 560 0 1 {name=Mp1b W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 660 450 0 0 {name=Rp1 W=8 L=11.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 560 0 0 {name=Mp2a W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 560 0 1 {name=Mp2b W=200 L=1 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=Rp2 W=8 L=11.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 1270 0 0 {name=Mcn W=3.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 200 1370 0 0 {name=Rcn W=1 L=289 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 1280 0 0 {name=Rfcn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1400 0 0 {name=Ccn model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 840 0 0 {name=Rcp W=1 L=243 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 940 0 0 {name=Mcp W=5.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 480 1070 0 0 {name=Rfcp W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1070 2 1 {name=Ccp model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/capa.sym} 460 270 0 0 {name=Cw_vbtf value=50f m=1}
C {devices/capa.sym} 200 620 0 0 {name=Cw_o2 value=40f m=1}
C {devices/vdd.sym} -20 -50 0 0 {name=l1 lab=vdda global=false}
C {devices/lab_pin.sym} 80 150 0 0 {name=l2 lab=vdda}
C {devices/vdd.sym} 300 100 0 0 {name=l3 lab=vdda global=false}
C {devices/lab_pin.sym} 460 300 0 0 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 560 210 0 1 {name=l5 lab=vbtf}
C {devices/vdd.sym} 720 -50 0 0 {name=l6 lab=vdda global=false}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=vbtf}
C {devices/vdd.sym} 910 -50 0 0 {name=l8 lab=vdda global=false}
C {devices/lab_pin.sym} 870 0 0 0 {name=l9 lab=vbtf}
C {devices/vdd.sym} 1100 -50 0 0 {name=l10 lab=vdda global=false}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l11 lab=vbtf}
C {devices/vdd.sym} 1290 -50 0 0 {name=l12 lab=vdda global=false}
C {devices/lab_pin.sym} 1250 0 0 0 {name=l13 lab=vbtf}
C {devices/vdd.sym} 1480 -50 0 0 {name=l14 lab=vdda global=false}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l15 lab=vbtf}
C {devices/vdd.sym} 1670 -50 0 0 {name=l16 lab=vdda global=false}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l17 lab=vbtf}
C {devices/vdd.sym} 1860 -50 0 0 {name=l18 lab=vdda global=false}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l19 lab=vbtf}
C {devices/vdd.sym} 2050 -50 0 0 {name=l20 lab=vdda global=false}
C {devices/lab_pin.sym} 2010 0 0 0 {name=l21 lab=vbtf}
C {devices/gnd.sym} 200 670 0 0 {name=l22 lab=vssa global=false}
C {devices/lab_pin.sym} 640 450 0 0 {name=l23 lab=vssa}
C {devices/vdd.sym} 660 400 0 0 {name=l24 lab=vdda global=false}
C {devices/lab_wire.sym} 660 560 0 0 {name=l25 lab=vdda}
C {devices/lab_wire.sym} 580 500 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l27 lab=vssa}
C {devices/vdd.sym} 1200 400 0 0 {name=l28 lab=vdda global=false}
C {devices/lab_wire.sym} 1200 560 0 0 {name=l29 lab=vdda}
C {devices/lab_wire.sym} 1120 500 0 0 {name=l30 lab=s2}
C {devices/lab_wire.sym} 960 560 0 0 {name=l31 lab=o2}
C {devices/lab_pin.sym} 1380 560 0 1 {name=l32 lab=o2}
C {devices/lab_pin.sym} 180 840 0 0 {name=l33 lab=vssa}
C {devices/vdd.sym} 200 790 0 0 {name=l34 lab=vdda global=false}
C {devices/lab_pin.sym} 310 940 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l36 lab=vssa}
C {devices/vdd.sym} 680 1020 0 0 {name=l37 lab=vdda global=false}
C {devices/lab_wire.sym} 200 890 0 0 {name=l38 lab=ncp}
C {devices/lab_pin.sym} 310 1270 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l40 lab=vssa}
C {devices/gnd.sym} 200 1420 0 0 {name=l41 lab=vssa global=false}
C {devices/lab_pin.sym} 460 1280 0 0 {name=l42 lab=vssa}
C {devices/gnd.sym} 680 1450 0 0 {name=l43 lab=vssa global=false}
C {devices/lab_wire.sym} 200 1320 0 0 {name=l44 lab=ncn}
C {devices/lab_pin.sym} 310 1670 0 1 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l46 lab=vssa}
C {devices/gnd.sym} 200 1820 0 0 {name=l47 lab=vssa global=false}
C {devices/lab_wire.sym} 200 1720 0 0 {name=l48 lab=nr}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l49 lab=vssa}
C {devices/gnd.sym} 660 1850 0 0 {name=l50 lab=vssa global=false}
C {devices/lab_pin.sym} 760 1740 0 1 {name=l51 lab=vbnf}
C {devices/lab_pin.sym} 980 1670 0 0 {name=l52 lab=vbnf}
C {devices/lab_pin.sym} 1130 1670 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 1260 1670 0 0 {name=l54 lab=vbnf}
C {devices/lab_pin.sym} 1410 1670 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 1540 1670 0 0 {name=l56 lab=vbnf}
C {devices/lab_pin.sym} 1690 1670 0 1 {name=l57 lab=vssa}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l58 lab=vssa}
C {devices/gnd.sym} 1300 1870 0 0 {name=l59 lab=vssa global=false}
C {devices/lab_wire.sym} 1080 1730 0 0 {name=l60 lab=n1}
C {devices/lab_pin.sym} 1840 1670 0 0 {name=l61 lab=vbnf}
C {devices/lab_pin.sym} 1990 1670 0 1 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l63 lab=vbnf}
C {devices/lab_pin.sym} 2270 1670 0 1 {name=l64 lab=vssa}
C {devices/lab_pin.sym} 2400 1670 0 0 {name=l65 lab=vbnf}
C {devices/lab_pin.sym} 2550 1670 0 1 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 2140 1820 0 0 {name=l67 lab=vssa}
C {devices/gnd.sym} 2160 1870 0 0 {name=l68 lab=vssa global=false}
C {devices/lab_wire.sym} 1940 1730 0 0 {name=l69 lab=n2}
C {devices/vdd.sym} -260 -280 0 0 {name=l70 lab=vdda global=false}
C {devices/gnd.sym} -260 1930 0 0 {name=l71 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 180 0 0 {name=Mqa W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 60 720 150 {lab=tc}
N 720 210 720 240 {lab=tail}
C {devices/lab_pin.sym} 680 180 0 0 {name=lq0 lab=itail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 890 180 0 0 {name=Mqb W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 910 60 910 150 {lab=tc}
N 910 210 910 240 {lab=tail}
C {devices/lab_pin.sym} 870 180 0 0 {name=lq1 lab=itail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 180 0 0 {name=Mqc W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1100 60 1100 150 {lab=tc}
N 1100 210 1100 240 {lab=tail}
C {devices/lab_pin.sym} 1060 180 0 0 {name=lq2 lab=itail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1270 180 0 0 {name=Mqd W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1290 60 1290 150 {lab=tc}
N 1290 210 1290 240 {lab=tail}
C {devices/lab_pin.sym} 1250 180 0 0 {name=lq3 lab=itail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 180 0 0 {name=Mqe W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1480 60 1480 150 {lab=tc}
N 1480 210 1480 240 {lab=tail}
C {devices/lab_pin.sym} 1440 180 0 0 {name=lq4 lab=itail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 180 0 0 {name=Mqf W=1000 L=1 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1670 60 1670 150 {lab=tc}
N 1670 210 1670 240 {lab=tail}
C {devices/lab_pin.sym} 1630 180 0 0 {name=lq5 lab=itail}
N 720 240 2700 240 {lab=tail}
N 2700 60 2700 240 {lab=tail}
T {cascode 6 x 0.6 mA in the vdda well: its body effect offsets its drain's pull on tc} 700 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 30 0 1 {name=lq6 lab=ntr}
C {devices/lab_pin.sym} 20 0 0 0 {name=lq7 lab=nd}
C {devices/lab_pin.sym} 100 120 0 0 {name=lq8 lab=nd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 250 0 1 {name=Mqt W=32 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -170 220 0 1 {name=lq9 lab=ntr}
C {devices/lab_pin.sym} -130 250 0 0 {name=lq10 lab=itail}
C {devices/lab_pin.sym} -170 280 0 1 {name=lq11 lab=nd}
T {replica of the cascode, 19 uA} -290 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 380 0 0 {name=Rqr W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 350 0 1 {name=lq12 lab=nd}
C {devices/lab_pin.sym} -250 410 0 1 {name=lq13 lab=itail}
C {devices/lab_pin.sym} -270 380 0 0 {name=lq14 lab=vdda}
T {17 kohm: tc 0.22 V to 0.3 V below vdda} -290 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 380 2 1 {name=Cqf model=cap_mim_m3_1 W=25 L=25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} -60 350 0 1 {name=lq15 lab=vdda}
C {devices/lab_pin.sym} -60 410 0 1 {name=lq16 lab=itail}
T {40 pF holds the cascode gates to vdda} -40 380 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 820 60 0 0 {name=lq17 lab=tc}
C {devices/lab_pin.sym} 720 180 0 1 {name=lq20 lab=vdda}
C {devices/lab_pin.sym} 910 180 0 1 {name=lq21 lab=vdda}
C {devices/lab_pin.sym} 1100 180 0 1 {name=lq22 lab=vdda}
C {devices/lab_pin.sym} 1290 180 0 1 {name=lq23 lab=vdda}
C {devices/lab_pin.sym} 1480 180 0 1 {name=lq24 lab=vdda}
C {devices/lab_pin.sym} 1670 180 0 1 {name=lq25 lab=vdda}
C {devices/lab_pin.sym} -170 250 0 1 {name=lq26 lab=vdda}
N 2650 1610 2650 1900 {lab=f2}
N 2500 1900 2680 1900 {lab=f2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1960 0 0 {name=Cx model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 2500 1900 2500 1930 {lab=f2}
C {devices/lab_pin.sym} 2500 1990 0 0 {name=lx0 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 2680 1960 0 0 {name=Rx W=1 L=410 model=res_high_po spiceprefix=X mult=1}
N 2680 1900 2680 1930 {lab=f2}
C {devices/lab_pin.sym} 2680 1990 0 1 {name=lx1 lab=vdda}
C {devices/lab_pin.sym} 2660 1960 0 0 {name=lx2 lab=vdda}
T {o2 follows vdda and M4 (gain 24) passes it through f2's
admittance into the mirror: 1/24 of that admittance from vdda
cancels it (0.75 pF, 130 kohm, 18 uA taken from the mirror)} 2250 2030 0 0 0.2 0.2 {}
