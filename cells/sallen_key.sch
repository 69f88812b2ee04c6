v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet half of the range TG} -40 140 0 0 0.2 0.2 {}
T {100/340 split keeps Ron} -40 158 0 0 0.2 0.2 {}
T {flat from 1.25 to 2.0 V} -40 176 0 0 0.2 0.2 {}
T {wide: conducts 1.5 to 2.0 V} 240 140 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 240 158 0 0 0.2 0.2 {}
T {TG 42 ohm tt, 80 max} 240 176 0 0 0.2 0.2 {}
T {800 ns part, 9.76 kohm at tt} 490 140 0 0 0.2 0.2 {}
T {W = 2 for width tolerance} 490 158 0 0 0.2 0.2 {}
T {200 ns part, 2.18 kohm at tt} 720 140 0 0 0.2 0.2 {}
T {plus 42 ohm switch:} 720 158 0 0 0.2 0.2 {}
T {chain peaks at 200 ns, code 3} 720 176 0 0 0.2 0.2 {}
T {at tt, ss on 0, ff on 7} 720 194 0 0 0.2 0.2 {}
T {same as MR1N} 960 140 0 0 0.2 0.2 {}
T {same as MR1P} 1240 140 0 0 0.2 0.2 {}
T {800 ns part, 9.76 kohm at tt} 1490 140 0 0 0.2 0.2 {}
T {on the mid side: switch} 1490 158 0 0 0.2 0.2 {}
T {cap lands on mid} 1490 176 0 0 0.2 0.2 {}
T {200 ns part, 2.18 kohm at tt} 1720 140 0 0 0.2 0.2 {}
T {plus 42 ohm switch} 1720 158 0 0 0.2 0.2 {}
T {range bank} 0 -90 0 0 0.4 0.4 {}
T {400 um met2} 860 -960 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 860 -942 0 0 0.2 0.2 {}
T {0.72 Cu = 7.06 pF in four} 1030 -960 0 0 0.2 0.2 {}
T {less 0.48 pF of switch} 1030 -942 0 0 0.2 0.2 {}
T {and wire load on mid} 1030 -924 0 0 0.2 0.2 {}
T {same as C1F1} 1230 -960 0 0 0.2 0.2 {}
T {same as C1F1} 1430 -960 0 0 0.2 0.2 {}
T {same as C1F1} 1630 -960 0 0 0.2 0.2 {}
T {TG scaled to its cap} 1790 -655 0 0 0.2 0.2 {}
T {Ron C under 0.35 ns} 2155 -655 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 2155 -637 0 0 0.2 0.2 {}
T {0.1 Cu = 0.98 pF} 1990 -930 0 0 0.2 0.2 {}
T {TG scaled to its cap} 2330 -655 0 0 0.2 0.2 {}
T {Ron C under 0.35 ns} 2695 -655 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 2695 -637 0 0 0.2 0.2 {}
T {0.2 Cu = 1.96 pF} 2530 -930 0 0 0.2 0.2 {}
T {TG scaled to its cap} 2870 -655 0 0 0.2 0.2 {}
T {Ron C under 0.35 ns} 3235 -655 0 0 0.2 0.2 {}
T {at ss 3.0 V -20 C} 3235 -637 0 0 0.2 0.2 {}
T {0.4 Cu = 3.92 pF} 2990 -948 0 0 0.2 0.2 {}
T {as two C1B1 units} 2990 -930 0 0 0.2 0.2 {}
T {same as C1B2a} 3180 -930 0 0 0.2 0.2 {}
T {trim bank} 1740 -1020 0 0 0.4 0.4 {}
T {0.72 Cu = 7.06 pF in four} 170 290 0 0 0.2 0.2 {}
T {less 1.24 pF on plus,} 170 308 0 0 0.2 0.2 {}
T {mostly the M1 gate} 170 326 0 0 0.2 0.2 {}
T {same as C2F1} 370 326 0 0 0.2 0.2 {}
T {same as C2F1} 570 326 0 0 0.2 0.2 {}
T {same as C2F1} 770 326 0 0 0.2 0.2 {}
T {Vgs = vdda:} 950 590 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 950 608 0 0 0.2 0.2 {}
T {Vgs = vdda:} 1150 590 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1150 608 0 0 0.2 0.2 {}
T {Vgs = vdda:} 1350 590 0 0 0.2 0.2 {}
T {Ron C about 0.2 ns} 1350 608 0 0 0.2 0.2 {}
T {0.1 Cu = 0.98 pF} 990 326 0 0 0.2 0.2 {}
T {0.2 Cu = 1.96 pF} 1190 326 0 0 0.2 0.2 {}
T {0.4 Cu = 3.92 pF} 1390 308 0 0 0.2 0.2 {}
T {as two C2B1 units} 1390 326 0 0 0.2 0.2 {}
T {same as C2B2a} 1570 326 0 0 0.2 0.2 {}
T {300 um met2} 1760 490 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 1760 508 0 0 0.2 0.2 {}
T {trim bank} 1000 240 0 0 0.4 0.4 {}
T {ibn diode, 10 uA} 2035 185 0 0 0.2 0.2 {}
T {L = 2 for matching} 2035 203 0 0 0.2 0.2 {}
T {500 um met2} 3690 40 0 0 0.2 0.2 {}
T {at 0.1 fF/um} 3690 58 0 0 0.2 0.2 {}
T {4.9 kohm above 1/gm5:} 2750 -510 0 0 0.2 0.2 {}
T {zero in left half plane} 2750 -492 0 0 0.2 0.2 {}
T {for the 200 ns range} 2750 -474 0 0 0.2 0.2 {}
T {in parallel at 800 ns:} 3020 -528 0 0 0.2 0.2 {}
T {2.6 kohm there, the} 3020 -510 0 0 0.2 0.2 {}
T {lighter load needs a} 3020 -492 0 0 0.2 0.2 {}
T {lower zero} 3020 -474 0 0 0.2 0.2 {}
T {2.84 pF Miller in two:} 3110 -85 0 0 0.2 0.2 {}
T {same as CCa} 3330 -85 0 0 0.2 0.2 {}
T {shaper amplifier} 2040 -440 0 0 0.4 0.4 {}
T {PMOS tail from vdda, 70 to 92 uA:} 2560 -230 0 0 0.2 0.2 {}
T {0.47 V across it at idle, ss_cold} 2560 -212 0 0 0.2 0.2 {}
T {PMOS pair, wells on tail:} 2650 -60 0 0 0.2 0.2 {}
T {the NMOS mirror and output} 2650 -42 0 0 0.2 0.2 {}
T {stage then reference vssa,} 2650 -24 0 0 0.2 0.2 {}
T {so Cc holds out to vssa} 2650 -6 0 0 0.2 0.2 {}
T {NMOS mirror, W/L = 5:} 2720 110 0 0 0.2 0.2 {}
T {low gm for noise} 2720 128 0 0 0.2 0.2 {}
T {5 uA diodes from ibn:} 1920 -360 0 0 0.2 0.2 {}
T {gates that follow vdda} 1920 -342 0 0 0.2 0.2 {}
T {W/L = 1.3: gm of M6 low,} 1920 -85 0 0 0.2 0.2 {}
T {so vbp6's lag into out is small} 1920 -67 0 0 0.2 0.2 {}
T {9.8 pF to vdda: the tail's} 2210 -85 0 0 0.2 0.2 {}
T {gate follows the supply} 2210 -67 0 0 0.2 0.2 {}
T {60 uA source, Vov 0.5 V:} 3560 -345 0 0 0.2 0.2 {}
T {low gm, so little of the} 3560 -327 0 0 0.2 0.2 {}
T {supply reaches out} 3560 -309 0 0 0.2 0.2 {}
T {common source to vssa:} 3560 80 0 0 0.2 0.2 {}
T {gm for the 0.6 kohm load} 3560 98 0 0 0.2 0.2 {}
T {of the 200 ns range} 3560 116 0 0 0.2 0.2 {}
T {on at 800 ns,} 3010 -218 0 0 0.2 0.2 {}
T {drive near 0.8 V: nfet} 3010 -200 0 0 0.2 0.2 {}
T {67 deg worst margin} 3110 -67 0 0 0.2 0.2 {}
N 20 60 130 60 {lab=vssa}
N 300 60 410 60 {lab=vdda}
N 20 0 20 30 {lab=in}
N 300 0 300 30 {lab=in}
N 540 0 540 30 {lab=in}
N 20 90 20 120 {lab=r1tap}
N 300 90 300 120 {lab=r1tap}
N 540 90 540 120 {lab=r1tap}
N 760 90 760 120 {lab=r1tap}
N 20 120 300 120 {lab=r1tap}
N 300 120 540 120 {lab=r1tap}
N 540 120 760 120 {lab=r1tap}
N 760 0 760 30 {lab=mid}
N 1020 60 1130 60 {lab=vssa}
N 1300 60 1410 60 {lab=vdda}
N 1020 0 1020 30 {lab=mid}
N 1300 0 1300 30 {lab=mid}
N 1540 0 1540 30 {lab=mid}
N 1020 90 1020 120 {lab=r2tap}
N 1300 90 1300 120 {lab=r2tap}
N 1540 90 1540 120 {lab=r2tap}
N 1760 90 1760 120 {lab=r2tap}
N 1020 120 1300 120 {lab=r2tap}
N 1300 120 1540 120 {lab=r2tap}
N 1540 120 1760 120 {lab=r2tap}
N 1760 0 1760 30 {lab=plus}
N -300 0 20 0 {lab=in}
N 20 0 300 0 {lab=in}
N 300 0 540 0 {lab=in}
N -300 60 -20 60 {lab=sel800_b}
N 760 0 1020 0 {lab=mid}
N 1020 0 1300 0 {lab=mid}
N 1300 0 1540 0 {lab=mid}
N 760 -900 760 0 {lab=mid}
N 1760 0 1900 0 {lab=plus}
N 1900 0 2280 0 {lab=plus}
N 880 -900 880 -860 {lab=mid}
N 880 -800 880 -780 {lab=vssa}
N 1060 -900 1060 -860 {lab=mid}
N 1060 -800 1060 -560 {lab=out}
N 1260 -900 1260 -860 {lab=mid}
N 1260 -800 1260 -560 {lab=out}
N 1460 -900 1460 -860 {lab=mid}
N 1460 -800 1460 -560 {lab=out}
N 1660 -900 1660 -860 {lab=mid}
N 1660 -800 1660 -560 {lab=out}
N 1830 -700 1940 -700 {lab=vssa}
N 2140 -700 2250 -700 {lab=vdda}
N 2040 -900 2040 -860 {lab=mid}
N 2040 -800 2040 -760 {lab=c1_0}
N 1940 -760 2040 -760 {lab=c1_0}
N 2040 -760 2140 -760 {lab=c1_0}
N 1940 -760 1940 -730 {lab=c1_0}
N 2140 -760 2140 -730 {lab=c1_0}
N 1940 -670 1940 -560 {lab=out}
N 2140 -670 2140 -560 {lab=out}
N 2370 -700 2480 -700 {lab=vssa}
N 2680 -700 2790 -700 {lab=vdda}
N 2580 -900 2580 -860 {lab=mid}
N 2580 -800 2580 -760 {lab=c1_1}
N 2480 -760 2580 -760 {lab=c1_1}
N 2580 -760 2680 -760 {lab=c1_1}
N 2480 -760 2480 -730 {lab=c1_1}
N 2680 -760 2680 -730 {lab=c1_1}
N 2480 -670 2480 -560 {lab=out}
N 2680 -670 2680 -560 {lab=out}
N 2910 -700 3020 -700 {lab=vssa}
N 3220 -700 3330 -700 {lab=vdda}
N 3040 -900 3040 -860 {lab=mid}
N 3040 -800 3040 -760 {lab=c1_2}
N 3220 -900 3220 -860 {lab=mid}
N 3220 -800 3220 -760 {lab=c1_2}
N 3020 -760 3040 -760 {lab=c1_2}
N 3040 -760 3220 -760 {lab=c1_2}
N 3020 -760 3020 -730 {lab=c1_2}
N 3220 -760 3220 -730 {lab=c1_2}
N 3020 -670 3020 -560 {lab=out}
N 3220 -670 3220 -560 {lab=out}
N 760 -900 880 -900 {lab=mid}
N 880 -900 1060 -900 {lab=mid}
N 1060 -900 1260 -900 {lab=mid}
N 1260 -900 1460 -900 {lab=mid}
N 1460 -900 1660 -900 {lab=mid}
N 1660 -900 2040 -900 {lab=mid}
N 2040 -900 2580 -900 {lab=mid}
N 2580 -900 3040 -900 {lab=mid}
N 3040 -900 3220 -900 {lab=mid}
N 1900 0 1900 350 {lab=plus}
N 200 350 200 390 {lab=plus}
N 200 450 200 470 {lab=vssa}
N 400 350 400 390 {lab=plus}
N 400 450 400 470 {lab=vssa}
N 600 350 600 390 {lab=plus}
N 600 450 600 470 {lab=vssa}
N 800 350 800 390 {lab=plus}
N 800 450 800 470 {lab=vssa}
N 1010 350 1010 390 {lab=plus}
N 1010 450 1010 465 {lab=c2_0}
N 1010 465 1010 480 {lab=c2_0}
N 1010 510 1010 540 {lab=vssa}
N 1010 540 1010 560 {lab=vssa}
N 1210 350 1210 390 {lab=plus}
N 1210 450 1210 465 {lab=c2_1}
N 1210 465 1210 480 {lab=c2_1}
N 1210 510 1210 540 {lab=vssa}
N 1210 540 1210 560 {lab=vssa}
N 1410 350 1410 390 {lab=plus}
N 1410 450 1410 465 {lab=c2_2}
N 1590 350 1590 390 {lab=plus}
N 1590 450 1590 465 {lab=c2_2}
N 1410 465 1590 465 {lab=c2_2}
N 1410 465 1410 480 {lab=c2_2}
N 1410 510 1410 540 {lab=vssa}
N 1410 540 1410 560 {lab=vssa}
N 1780 350 1780 390 {lab=plus}
N 1780 450 1780 470 {lab=vssa}
N 200 350 400 350 {lab=plus}
N 400 350 600 350 {lab=plus}
N 600 350 800 350 {lab=plus}
N 800 350 1010 350 {lab=plus}
N 1010 350 1210 350 {lab=plus}
N 1210 350 1410 350 {lab=plus}
N 1410 350 1590 350 {lab=plus}
N 1590 350 1780 350 {lab=plus}
N 1780 350 1900 350 {lab=plus}
N 3530 -230 3530 -200 {lab=vdda}
N 3530 -250 3530 -230 {lab=vdda}
N 3530 0 3530 30 {lab=vssa}
N 3530 30 3530 50 {lab=vssa}
N 2180 140 2180 170 {lab=vssa}
N 2180 170 2180 190 {lab=vssa}
N 2730 -440 2810 -440 {lab=drive}
N 2810 -440 3000 -440 {lab=drive}
N 2220 140 2260 140 {lab=ibn}
N 2180 90 2180 110 {lab=ibn}
N 2180 90 2260 90 {lab=ibn}
N 2260 90 2260 140 {lab=ibn}
N -300 760 2020 760 {lab=ibn}
N 2020 90 2020 760 {lab=ibn}
N 2020 90 2180 90 {lab=ibn}
N 2810 -440 2810 -400 {lab=drive}
N 3000 -440 3000 -400 {lab=drive}
N 3000 -340 3000 -310 {lab=rzp}
N 2810 -340 2810 -230 {lab=comp}
N 3000 -250 3000 -230 {lab=comp}
N 2810 -230 3000 -230 {lab=comp}
N 3000 -230 3150 -230 {lab=comp}
N 3150 -230 3320 -230 {lab=comp}
N 3150 -230 3150 -200 {lab=comp}
N 3320 -230 3320 -200 {lab=comp}
N 3150 -140 3150 -100 {lab=out}
N 3320 -140 3320 -100 {lab=out}
N 3530 -170 3530 -100 {lab=out}
N 3530 -100 3530 -30 {lab=out}
N 3670 -100 3670 -70 {lab=out}
N 3670 -10 3670 10 {lab=vssa}
N 3150 -100 3320 -100 {lab=out}
N 3320 -100 3530 -100 {lab=out}
N 3530 -100 3670 -100 {lab=out}
N 3670 -100 3800 -100 {lab=out}
N 3800 -100 3950 -100 {lab=out}
N 1060 -560 1260 -560 {lab=out}
N 1260 -560 1460 -560 {lab=out}
N 1460 -560 1660 -560 {lab=out}
N 1660 -560 1940 -560 {lab=out}
N 1940 -560 2140 -560 {lab=out}
N 2140 -560 2480 -560 {lab=out}
N 2480 -560 2680 -560 {lab=out}
N 2680 -560 3020 -560 {lab=out}
N 3020 -560 3220 -560 {lab=out}
N 3220 -560 3800 -560 {lab=out}
N 3800 -560 3800 -100 {lab=out}
N 2640 0 2640 330 {lab=fb}
N 2640 330 3950 330 {lab=fb}
N -300 -1020 -260 -1020 {lab=vdda}
N -300 840 -260 840 {lab=vssa}
N 2460 -250 2460 -230 {lab=vdda}
N 2460 -230 2460 -200 {lab=vdda}
N 2460 -170 2460 -80 {lab=tail}
N 2320 -80 2460 -80 {lab=tail}
N 2460 -80 2600 -80 {lab=tail}
N 2320 -80 2320 -30 {lab=tail}
N 2320 -30 2320 0 {lab=tail}
N 2600 -80 2600 -30 {lab=tail}
N 2600 -30 2600 0 {lab=tail}
N 2320 30 2320 60 {lab=drive}
N 2320 60 2320 90 {lab=drive}
N 2600 30 2600 60 {lab=load}
N 2600 60 2600 90 {lab=load}
N 2560 60 2600 60 {lab=load}
N 2560 60 2560 120 {lab=load}
N 2360 120 2560 120 {lab=load}
N 2320 120 2320 150 {lab=vssa}
N 2320 150 2320 190 {lab=vssa}
N 2600 120 2600 150 {lab=vssa}
N 2600 150 2600 190 {lab=vssa}
N 2280 60 2320 60 {lab=drive}
N 2280 60 2280 250 {lab=drive}
N 1980 -300 1980 -280 {lab=vdda}
N 1980 -280 1980 -250 {lab=vdda}
N 1980 -220 1980 -205 {lab=vbp6}
N 1980 -205 1980 -190 {lab=vbp6}
N 2020 -250 2020 -205 {lab=vbp6}
N 1980 -205 2020 -205 {lab=vbp6}
N 2020 -250 2050 -250 {lab=vbp6}
N 1980 -160 1980 -130 {lab=vssa}
N 1980 -130 1980 -110 {lab=vssa}
N 2140 -300 2140 -280 {lab=vdda}
N 2140 -280 2140 -250 {lab=vdda}
N 2140 -220 2140 -205 {lab=vbp}
N 2140 -205 2140 -190 {lab=vbp}
N 2180 -250 2180 -205 {lab=vbp}
N 2140 -205 2180 -205 {lab=vbp}
N 2180 -250 2210 -250 {lab=vbp}
N 2140 -160 2140 -130 {lab=vssa}
N 2140 -130 2140 -110 {lab=vssa}
N 2180 -205 2250 -205 {lab=vbp}
N 2250 -280 2250 -265 {lab=vdda}
N 2280 250 2730 250 {lab=drive}
N 2730 -440 2730 250 {lab=drive}
N 2730 250 3470 250 {lab=drive}
N 3470 0 3470 250 {lab=drive}
N 3470 0 3490 0 {lab=drive}
N 3000 -280 3110 -280 {lab=vssa}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 3950 -100 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 3950 330 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -300 260 0 0 {name=p4 lab=sel800}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=sel800_b}
C {devices/ipin.sym} -300 310 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -300 360 0 0 {name=p7 lab=t0_b}
C {devices/ipin.sym} -300 410 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -300 460 0 0 {name=p9 lab=t1_b}
C {devices/ipin.sym} -300 510 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} -300 560 0 0 {name=p11 lab=t2_b}
C {devices/ipin.sym} -300 760 0 0 {name=p12 lab=ibn}
C {devices/iopin.sym} -300 -1020 0 1 {name=p13 lab=vdda}
C {devices/iopin.sym} -300 840 0 1 {name=p14 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 540 60 0 0 {name=R1B W=2 L=58.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MR1N W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 60 0 0 {name=MR1P W=340 L=0.5 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 760 60 2 1 {name=R1A W=2 L=12.21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1540 60 0 0 {name=R2B W=2 L=58.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 60 0 0 {name=MR2N W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 60 0 0 {name=MR2P W=340 L=0.5 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 1760 60 2 1 {name=R2A W=2 L=12.21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -830 0 0 {name=C1F1 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -830 0 0 {name=C1F2 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -830 0 0 {name=C1F3 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -830 0 0 {name=C1F4 model=cap_mim_m3_1 W=28.54 L=28.54 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C2F1 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=C2F2 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 420 0 0 {name=C2F3 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 420 0 0 {name=C2F4 model=cap_mim_m3_1 W=26.81 L=26.81 MF=1 spiceprefix=X}
C {devices/capa.sym} 880 -830 0 0 {name=Cw_mid value=40f m=1}
C {devices/capa.sym} 3670 -40 0 0 {name=Cw_out value=50f m=1}
C {devices/capa.sym} 1780 420 0 0 {name=Cw_plus value=30f m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -830 0 0 {name=C1B0 model=cap_mim_m3_1 W=22.02 L=22.02 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 -700 0 1 {name=MC1N0 W=30 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 -700 0 0 {name=MC1P0 W=60 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 420 0 0 {name=C2B0 model=cap_mim_m3_1 W=22.02 L=22.02 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 990 510 0 0 {name=MC2N0 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -830 0 0 {name=C1B1 model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -700 0 1 {name=MC1N1 W=60 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2660 -700 0 0 {name=MC1P1 W=120 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 420 0 0 {name=C2B1 model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1190 510 0 0 {name=MC2N1 W=16 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -830 0 0 {name=C1B2a model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 -830 0 0 {name=C1B2b model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 -700 0 1 {name=MC1N2 W=120 L=0.5 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -700 0 0 {name=MC1P2 W=240 L=0.5 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 420 0 0 {name=C2B2a model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1590 420 0 0 {name=C2B2b model=cap_mim_m3_1 W=31.21 L=31.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1390 510 0 0 {name=MC2N2 W=32 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 2810 -370 0 0 {name=RZ W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3000 -370 0 0 {name=RZP W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -170 0 0 {name=CCa model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -170 0 0 {name=CCb model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 140 0 1 {name=MB W=10 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 130 60 0 1 {name=l1 lab=vssa}
C {devices/lab_pin.sym} 410 60 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 520 60 0 0 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 740 60 0 0 {name=l4 lab=vssa}
C {devices/lab_pin.sym} 260 60 0 0 {name=l5 lab=sel800}
C {devices/lab_wire.sym} 420 120 0 0 {name=l6 lab=r1tap}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 1410 60 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l9 lab=vssa}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l11 lab=sel800}
C {devices/lab_wire.sym} 1420 120 0 0 {name=l12 lab=r2tap}
C {devices/lab_pin.sym} 980 60 0 0 {name=l13 lab=sel800_b}
C {devices/gnd.sym} 880 -780 0 0 {name=l14 lab=vssa global=false}
C {devices/lab_pin.sym} 1830 -700 0 0 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 2250 -700 0 1 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 1980 -700 0 1 {name=l17 lab=t0}
C {devices/lab_pin.sym} 2100 -700 0 0 {name=l18 lab=t0_b}
C {devices/lab_wire.sym} 2000 -760 0 0 {name=l19 lab=c1_0}
C {devices/lab_pin.sym} 2370 -700 0 0 {name=l20 lab=vssa}
C {devices/lab_pin.sym} 2790 -700 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l22 lab=t1}
C {devices/lab_pin.sym} 2640 -700 0 0 {name=l23 lab=t1_b}
C {devices/lab_wire.sym} 2540 -760 0 0 {name=l24 lab=c1_1}
C {devices/lab_pin.sym} 2910 -700 0 0 {name=l25 lab=vssa}
C {devices/lab_pin.sym} 3330 -700 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 3060 -700 0 1 {name=l27 lab=t2}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l28 lab=t2_b}
C {devices/lab_wire.sym} 3080 -760 0 0 {name=l29 lab=c1_2}
C {devices/gnd.sym} 200 470 0 0 {name=l30 lab=vssa global=false}
C {devices/gnd.sym} 400 470 0 0 {name=l31 lab=vssa global=false}
C {devices/gnd.sym} 600 470 0 0 {name=l32 lab=vssa global=false}
C {devices/gnd.sym} 800 470 0 0 {name=l33 lab=vssa global=false}
C {devices/gnd.sym} 1010 560 0 0 {name=l34 lab=vssa global=false}
C {devices/lab_pin.sym} 970 510 0 0 {name=l35 lab=t0}
C {devices/lab_wire.sym} 1010 465 0 0 {name=l36 lab=c2_0}
C {devices/gnd.sym} 1210 560 0 0 {name=l37 lab=vssa global=false}
C {devices/lab_pin.sym} 1170 510 0 0 {name=l38 lab=t1}
C {devices/lab_wire.sym} 1210 465 0 0 {name=l39 lab=c2_1}
C {devices/gnd.sym} 1410 560 0 0 {name=l40 lab=vssa global=false}
C {devices/lab_pin.sym} 1370 510 0 0 {name=l41 lab=t2}
C {devices/lab_wire.sym} 1410 465 0 0 {name=l42 lab=c2_2}
C {devices/gnd.sym} 1780 470 0 0 {name=l43 lab=vssa global=false}
C {devices/vdd.sym} 3530 -250 0 0 {name=l46 lab=vdda global=false}
C {devices/gnd.sym} 3530 50 0 0 {name=l47 lab=vssa global=false}
C {devices/gnd.sym} 2180 190 0 0 {name=l49 lab=vssa global=false}
C {devices/lab_pin.sym} 2790 -370 0 0 {name=l52 lab=vssa}
C {devices/lab_pin.sym} 2980 -370 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 3110 -280 0 1 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 2960 -280 0 0 {name=l55 lab=sel800}
C {devices/gnd.sym} 3670 10 0 0 {name=l56 lab=vssa global=false}
C {devices/lab_wire.sym} 2930 -230 0 0 {name=l60 lab=comp}
C {devices/lab_wire.sym} 3000 -320 0 0 {name=l61 lab=rzp}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l62 lab=mid}
C {devices/lab_wire.sym} 2100 0 0 0 {name=l63 lab=plus}
C {devices/vdd.sym} -260 -1020 0 0 {name=l64 lab=vdda global=false}
C {devices/gnd.sym} -260 840 0 0 {name=l65 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -200 0 0 {name=MT W=340 L=1 nf=34 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 2460 -250 0 0 {name=l66 lab=vdda global=false}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l67 lab=vbp}
C {devices/lab_wire.sym} 2400 -80 0 0 {name=l68 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=M1 W=400 L=2 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 0 0 1 {name=M2 W=400 L=2 nf=40 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 120 0 1 {name=M4 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 120 0 0 {name=M3 W=20 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 2460 120 0 0 {name=l69 lab=load}
C {devices/gnd.sym} 2320 190 0 0 {name=l70 lab=vssa global=false}
C {devices/gnd.sym} 2600 190 0 0 {name=l71 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -250 0 1 {name=MBP6 W=4 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 -160 0 0 {name=MBN6 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 1980 -300 0 0 {name=l72 lab=vdda global=false}
C {devices/lab_pin.sym} 2050 -250 0 1 {name=l73 lab=vbp6}
C {devices/lab_pin.sym} 1940 -160 0 0 {name=l74 lab=ibn}
C {devices/gnd.sym} 1980 -110 0 0 {name=l75 lab=vssa global=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 -250 0 1 {name=MBP W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -160 0 0 {name=MBN W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/vdd.sym} 2140 -300 0 0 {name=l76 lab=vdda global=false}
C {devices/lab_pin.sym} 2210 -250 0 1 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 2100 -160 0 0 {name=l78 lab=ibn}
C {devices/gnd.sym} 2140 -110 0 0 {name=l79 lab=vssa global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -235 0 0 {name=CBP model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/vdd.sym} 2250 -280 0 0 {name=l80 lab=vdda global=false}
C {devices/lab_wire.sym} 3100 250 0 0 {name=l81 lab=drive}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3510 0 0 0 {name=M5 W=60 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3510 -200 0 0 {name=M6 W=32 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3490 -200 0 0 {name=l82 lab=vbp6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 -280 0 0 {name=MRZ W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
