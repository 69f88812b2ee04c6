v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -540 60 -540 {lab=ibn}
N 60 -540 180 -540 {lab=ibn}
N 60 -600 60 -540 {lab=ibn}
N -20 -600 60 -600 {lab=ibn}
N -20 -600 -20 -570 {lab=ibn}
N -200 -600 -20 -600 {lab=ibn}
N -20 -540 -20 -510 {lab=vssa}
N -20 -510 -20 -480 {lab=vssa}
N 220 -540 220 -510 {lab=vssa}
N 220 -510 220 -480 {lab=vssa}
N 220 -710 220 -680 {lab=vdda}
N 220 -760 220 -710 {lab=vdda}
N 220 -650 220 -620 {lab=pb}
N 220 -620 220 -600 {lab=pb}
N 220 -600 220 -570 {lab=pb}
N 180 -680 180 -620 {lab=pb}
N 180 -620 220 -620 {lab=pb}
N 220 -600 320 -600 {lab=pb}
N 320 -740 320 -600 {lab=pb}
N 320 -740 380 -740 {lab=pb}
N 380 -740 440 -740 {lab=pb}
N 440 -740 440 -710 {lab=pb}
N 440 -650 440 -635 {lab=f1}
N 440 -635 440 -620 {lab=f1}
N 440 -590 440 -560 {lab=pbf}
N 440 -560 440 -540 {lab=pbf}
N 440 -540 580 -540 {lab=pbf}
N 580 -540 700 -540 {lab=pbf}
N 700 -540 800 -540 {lab=pbf}
N 440 -680 580 -680 {lab=pbf}
N 580 -680 580 -540 {lab=pbf}
N 700 -580 700 -540 {lab=pbf}
N 700 -660 700 -640 {lab=vdda}
N -250 -330 20 -330 {lab=in}
N 20 -330 300 -330 {lab=in}
N 300 -330 300 -310 {lab=in}
N 20 -330 20 -310 {lab=in}
N 20 -250 20 -230 {lab=r5m}
N 20 -230 160 -230 {lab=r5m}
N 160 -230 300 -230 {lab=r5m}
N 300 -250 300 -230 {lab=r5m}
N 300 -230 300 -200 {lab=r5m}
N -100 -280 -20 -280 {lab=sel800_b}
N 20 -280 140 -280 {lab=vssa}
N 300 -140 300 -40 {lab=n5}
N 440 -40 440 -10 {lab=n5}
N 640 -40 640 -10 {lab=n5}
N 840 -40 840 -10 {lab=n5}
N 840 50 840 95 {lab=p0}
N 840 95 840 120 {lab=p0}
N 840 150 840 180 {lab=vssa}
N 840 180 840 210 {lab=vssa}
N 740 150 800 150 {lab=t0}
N 1040 -40 1040 -10 {lab=n5}
N 1040 50 1040 95 {lab=p1}
N 1040 95 1040 120 {lab=p1}
N 1040 150 1040 180 {lab=vssa}
N 1040 180 1040 210 {lab=vssa}
N 940 150 1000 150 {lab=t1}
N 1240 -40 1240 -10 {lab=n5}
N 1240 50 1240 95 {lab=p2}
N 1240 95 1240 120 {lab=p2}
N 1240 150 1240 180 {lab=vssa}
N 1240 180 1240 210 {lab=vssa}
N 1140 150 1200 150 {lab=t2}
N 300 -40 360 -40 {lab=n5}
N 360 -40 440 -40 {lab=n5}
N 440 -40 640 -40 {lab=n5}
N 640 -40 840 -40 {lab=n5}
N 840 -40 1040 -40 {lab=n5}
N 1040 -40 1240 -40 {lab=n5}
N 1240 -40 1380 -40 {lab=n5}
N 1380 -40 1530 -40 {lab=n5}
N 1420 -170 1420 -140 {lab=tail}
N 1420 -200 1420 -170 {lab=tail}
N 1380 -140 1380 -40 {lab=n5}
N 1570 -170 1570 -140 {lab=tail}
N 1570 -200 1570 -170 {lab=tail}
N 1530 -140 1530 -40 {lab=n5}
N 1880 -170 1880 -140 {lab=tail}
N 1880 -200 1880 -170 {lab=tail}
N 1920 -140 1920 -40 {lab=inv}
N 2030 -170 2030 -140 {lab=tail}
N 2030 -200 2030 -170 {lab=tail}
N 2070 -140 2070 -40 {lab=inv}
N 1240 -200 1300 -200 {lab=tail}
N 1300 -200 1420 -200 {lab=tail}
N 1420 -200 1570 -200 {lab=tail}
N 1570 -200 1640 -200 {lab=tail}
N 1640 -200 1725 -200 {lab=tail}
N 1725 -200 1880 -200 {lab=tail}
N 1880 -200 2030 -200 {lab=tail}
N 1300 -200 1300 -140 {lab=tail}
N 1420 -110 1420 -80 {lab=c1}
N 1420 -80 1495 -80 {lab=c1}
N 1495 -80 1570 -80 {lab=c1}
N 1570 -110 1570 -80 {lab=c1}
N 1570 -80 1570 30 {lab=c1}
N 1880 -110 1880 -80 {lab=cd}
N 1880 -80 1880 30 {lab=cd}
N 2030 -110 2030 -80 {lab=cd}
N 1880 -80 1990 -80 {lab=cd}
N 1990 -80 2030 -80 {lab=cd}
N 1570 60 1725 60 {lab=tail}
N 1725 60 1880 60 {lab=tail}
N 1725 -200 1725 60 {lab=tail}
N 1570 90 1570 190 {lab=x1}
N 1570 190 1570 200 {lab=x1}
N 1880 90 1880 110 {lab=xd}
N 1880 110 1880 120 {lab=xd}
N 1880 120 1880 200 {lab=xd}
N 1610 230 1800 230 {lab=xd}
N 1800 230 1840 230 {lab=xd}
N 1800 120 1880 120 {lab=xd}
N 1800 120 1800 230 {lab=xd}
N 1570 260 1570 275 {lab=s4}
N 1570 275 1570 290 {lab=s4}
N 1880 260 1880 275 {lab=s3}
N 1880 275 1880 290 {lab=s3}
N 1570 350 1570 640 {lab=vssa}
N 1880 350 1880 640 {lab=vssa}
N 1470 230 1570 230 {lab=vssa}
N 1880 230 1980 230 {lab=vssa}
N 1320 -820 1320 -790 {lab=vdda}
N 1320 -790 1320 -760 {lab=vdda}
N 1320 -730 1320 -700 {lab=tail}
N 1280 -760 1280 -670 {lab=pbf}
N 1450 -820 1450 -790 {lab=vdda}
N 1450 -790 1450 -760 {lab=vdda}
N 1450 -730 1450 -700 {lab=tail}
N 1410 -760 1410 -670 {lab=pbf}
N 1580 -820 1580 -790 {lab=vdda}
N 1580 -790 1580 -760 {lab=vdda}
N 1580 -730 1580 -700 {lab=tail}
N 1540 -760 1540 -670 {lab=pbf}
N 1710 -820 1710 -790 {lab=vdda}
N 1710 -790 1710 -760 {lab=vdda}
N 1710 -730 1710 -700 {lab=tail}
N 1670 -760 1670 -670 {lab=pbf}
N 1840 -820 1840 -790 {lab=vdda}
N 1840 -790 1840 -760 {lab=vdda}
N 1840 -730 1840 -700 {lab=tail}
N 1800 -760 1800 -670 {lab=pbf}
N 1970 -820 1970 -790 {lab=vdda}
N 1970 -790 1970 -760 {lab=vdda}
N 1970 -730 1970 -700 {lab=tail}
N 1930 -760 1930 -670 {lab=pbf}
N 2100 -820 2100 -790 {lab=vdda}
N 2100 -790 2100 -760 {lab=vdda}
N 2100 -730 2100 -700 {lab=tail}
N 2060 -760 2060 -670 {lab=pbf}
N 1320 -820 1450 -820 {lab=vdda}
N 1450 -820 1580 -820 {lab=vdda}
N 1580 -820 1710 -820 {lab=vdda}
N 1710 -820 1840 -820 {lab=vdda}
N 1840 -820 1970 -820 {lab=vdda}
N 1970 -820 2100 -820 {lab=vdda}
N 1320 -640 1320 -610 {lab=vdda}
N 1320 -610 1320 -580 {lab=vdda}
N 1320 -550 1320 -520 {lab=tail}
N 1280 -580 1280 -490 {lab=pbf}
N 1450 -640 1450 -610 {lab=vdda}
N 1450 -610 1450 -580 {lab=vdda}
N 1450 -550 1450 -520 {lab=tail}
N 1410 -580 1410 -490 {lab=pbf}
N 1580 -640 1580 -610 {lab=vdda}
N 1580 -610 1580 -580 {lab=vdda}
N 1580 -550 1580 -520 {lab=tail}
N 1540 -580 1540 -490 {lab=pbf}
N 1710 -640 1710 -610 {lab=vdda}
N 1710 -610 1710 -580 {lab=vdda}
N 1710 -550 1710 -520 {lab=tail}
N 1670 -580 1670 -490 {lab=pbf}
N 1840 -640 1840 -610 {lab=vdda}
N 1840 -610 1840 -580 {lab=vdda}
N 1840 -550 1840 -520 {lab=tail}
N 1800 -580 1800 -490 {lab=pbf}
N 1970 -640 1970 -610 {lab=vdda}
N 1970 -610 1970 -580 {lab=vdda}
N 1970 -550 1970 -520 {lab=tail}
N 1930 -580 1930 -490 {lab=pbf}
N 2100 -640 2100 -610 {lab=vdda}
N 2100 -610 2100 -580 {lab=vdda}
N 2100 -550 2100 -520 {lab=tail}
N 2060 -580 2060 -490 {lab=pbf}
N 1320 -640 1450 -640 {lab=vdda}
N 1450 -640 1580 -640 {lab=vdda}
N 1580 -640 1710 -640 {lab=vdda}
N 1710 -640 1840 -640 {lab=vdda}
N 1840 -640 1970 -640 {lab=vdda}
N 1970 -640 2100 -640 {lab=vdda}
N 1320 -460 1320 -430 {lab=vdda}
N 1320 -430 1320 -400 {lab=vdda}
N 1320 -370 1320 -340 {lab=tail}
N 1280 -400 1280 -310 {lab=pbf}
N 1450 -460 1450 -430 {lab=vdda}
N 1450 -430 1450 -400 {lab=vdda}
N 1450 -370 1450 -340 {lab=tail}
N 1410 -400 1410 -310 {lab=pbf}
N 1580 -460 1580 -430 {lab=vdda}
N 1580 -430 1580 -400 {lab=vdda}
N 1580 -370 1580 -340 {lab=tail}
N 1540 -400 1540 -310 {lab=pbf}
N 1710 -460 1710 -430 {lab=vdda}
N 1710 -430 1710 -400 {lab=vdda}
N 1710 -370 1710 -340 {lab=tail}
N 1670 -400 1670 -310 {lab=pbf}
N 1840 -460 1840 -430 {lab=vdda}
N 1840 -430 1840 -400 {lab=vdda}
N 1840 -370 1840 -340 {lab=tail}
N 1800 -400 1800 -310 {lab=pbf}
N 1970 -460 1970 -430 {lab=vdda}
N 1970 -430 1970 -400 {lab=vdda}
N 1970 -370 1970 -340 {lab=tail}
N 1930 -400 1930 -310 {lab=pbf}
N 1320 -460 1450 -460 {lab=vdda}
N 1450 -460 1580 -460 {lab=vdda}
N 1580 -460 1710 -460 {lab=vdda}
N 1710 -460 1840 -460 {lab=vdda}
N 1840 -460 1970 -460 {lab=vdda}
N 1240 -700 1320 -700 {lab=tail}
N 1320 -700 1450 -700 {lab=tail}
N 1450 -700 1580 -700 {lab=tail}
N 1580 -700 1710 -700 {lab=tail}
N 1710 -700 1840 -700 {lab=tail}
N 1840 -700 1970 -700 {lab=tail}
N 1970 -700 2100 -700 {lab=tail}
N 1280 -670 1410 -670 {lab=pbf}
N 1410 -670 1540 -670 {lab=pbf}
N 1540 -670 1670 -670 {lab=pbf}
N 1670 -670 1800 -670 {lab=pbf}
N 1800 -670 1930 -670 {lab=pbf}
N 1930 -670 2060 -670 {lab=pbf}
N 2060 -670 2220 -670 {lab=pbf}
N 1240 -520 1320 -520 {lab=tail}
N 1320 -520 1450 -520 {lab=tail}
N 1450 -520 1580 -520 {lab=tail}
N 1580 -520 1710 -520 {lab=tail}
N 1710 -520 1840 -520 {lab=tail}
N 1840 -520 1970 -520 {lab=tail}
N 1970 -520 2100 -520 {lab=tail}
N 1280 -490 1410 -490 {lab=pbf}
N 1410 -490 1540 -490 {lab=pbf}
N 1540 -490 1670 -490 {lab=pbf}
N 1670 -490 1800 -490 {lab=pbf}
N 1800 -490 1930 -490 {lab=pbf}
N 1930 -490 2060 -490 {lab=pbf}
N 2060 -490 2220 -490 {lab=pbf}
N 1240 -340 1320 -340 {lab=tail}
N 1320 -340 1450 -340 {lab=tail}
N 1450 -340 1580 -340 {lab=tail}
N 1580 -340 1710 -340 {lab=tail}
N 1710 -340 1840 -340 {lab=tail}
N 1840 -340 1970 -340 {lab=tail}
N 1280 -310 1410 -310 {lab=pbf}
N 1410 -310 1540 -310 {lab=pbf}
N 1540 -310 1670 -310 {lab=pbf}
N 1670 -310 1800 -310 {lab=pbf}
N 1800 -310 1930 -310 {lab=pbf}
N 1930 -310 2220 -310 {lab=pbf}
N 1240 -700 1240 -520 {lab=tail}
N 1240 -520 1240 -340 {lab=tail}
N 1240 -340 1240 -200 {lab=tail}
N 2220 -670 2220 -490 {lab=pbf}
N 2220 -490 2220 -310 {lab=pbf}
N 2180 -190 2280 -190 {lab=fb}
N 2280 -130 2280 -115 {lab=d1}
N 2280 -115 2280 -100 {lab=d1}
N 2280 -40 2280 -10 {lab=inv}
N 2280 50 2280 65 {lab=d2}
N 2280 65 2280 80 {lab=d2}
N 2070 -40 2150 -40 {lab=inv}
N 2150 -40 2230 -40 {lab=inv}
N 2230 -40 2280 -40 {lab=inv}
N 1920 -40 2070 -40 {lab=inv}
N 2150 -40 2150 -20 {lab=inv}
N 2280 140 2380 140 {lab=vref}
N 1570 190 2410 190 {lab=x1}
N 2410 190 2420 190 {lab=x1}
N 2420 190 2590 190 {lab=x1}
N 2590 190 2660 190 {lab=x1}
N 2660 190 2810 190 {lab=x1}
N 2810 190 3400 190 {lab=x1}
N 3400 190 3400 290 {lab=x1}
N 2420 190 2420 220 {lab=x1}
N 2590 190 2590 220 {lab=x1}
N 2590 280 2590 295 {lab=xz}
N 2590 295 2590 310 {lab=xz}
N 2810 190 2810 220 {lab=x1}
N 2810 280 2810 295 {lab=xs}
N 2810 295 2810 310 {lab=xs}
N 2810 250 2910 250 {lab=vssa}
N 2590 370 2590 440 {lab=out}
N 2590 440 2810 440 {lab=out}
N 2810 440 3020 440 {lab=out}
N 3020 440 3420 440 {lab=out}
N 3420 440 3560 440 {lab=out}
N 3560 130 3560 440 {lab=out}
N 3560 130 3680 130 {lab=out}
N 3440 130 3560 130 {lab=out}
N 2810 370 2810 440 {lab=out}
N 2660 0 2660 70 {lab=g6}
N 2780 -200 2780 -170 {lab=pb}
N 2780 -220 2780 -200 {lab=pb}
N 2780 -140 2780 -125 {lab=r1}
N 2780 -125 2780 -110 {lab=r1}
N 2780 -50 2780 0 {lab=g6}
N 2780 -80 2900 -80 {lab=pb}
N 2900 -220 2900 -80 {lab=pb}
N 2780 -220 2900 -220 {lab=pb}
N 2560 -820 2560 -790 {lab=vdda}
N 2560 -790 2560 -760 {lab=vdda}
N 2560 -730 2560 -700 {lab=out}
N 2520 -760 2520 -670 {lab=g6}
N 2690 -820 2690 -790 {lab=vdda}
N 2690 -790 2690 -760 {lab=vdda}
N 2690 -730 2690 -700 {lab=out}
N 2650 -760 2650 -670 {lab=g6}
N 2820 -820 2820 -790 {lab=vdda}
N 2820 -790 2820 -760 {lab=vdda}
N 2820 -730 2820 -700 {lab=out}
N 2780 -760 2780 -670 {lab=g6}
N 2950 -820 2950 -790 {lab=vdda}
N 2950 -790 2950 -760 {lab=vdda}
N 2950 -730 2950 -700 {lab=out}
N 2910 -760 2910 -670 {lab=g6}
N 3080 -820 3080 -790 {lab=vdda}
N 3080 -790 3080 -760 {lab=vdda}
N 3080 -730 3080 -700 {lab=out}
N 3040 -760 3040 -670 {lab=g6}
N 3210 -820 3210 -790 {lab=vdda}
N 3210 -790 3210 -760 {lab=vdda}
N 3210 -730 3210 -700 {lab=out}
N 3170 -760 3170 -670 {lab=g6}
N 3340 -820 3340 -790 {lab=vdda}
N 3340 -790 3340 -760 {lab=vdda}
N 3340 -730 3340 -700 {lab=out}
N 3300 -760 3300 -670 {lab=g6}
N 2560 -820 2690 -820 {lab=vdda}
N 2690 -820 2820 -820 {lab=vdda}
N 2820 -820 2950 -820 {lab=vdda}
N 2950 -820 3080 -820 {lab=vdda}
N 3080 -820 3210 -820 {lab=vdda}
N 3210 -820 3340 -820 {lab=vdda}
N 2560 -640 2560 -610 {lab=vdda}
N 2560 -610 2560 -580 {lab=vdda}
N 2560 -550 2560 -520 {lab=out}
N 2520 -580 2520 -490 {lab=g6}
N 2690 -640 2690 -610 {lab=vdda}
N 2690 -610 2690 -580 {lab=vdda}
N 2690 -550 2690 -520 {lab=out}
N 2650 -580 2650 -490 {lab=g6}
N 2820 -640 2820 -610 {lab=vdda}
N 2820 -610 2820 -580 {lab=vdda}
N 2820 -550 2820 -520 {lab=out}
N 2780 -580 2780 -490 {lab=g6}
N 2950 -640 2950 -610 {lab=vdda}
N 2950 -610 2950 -580 {lab=vdda}
N 2950 -550 2950 -520 {lab=out}
N 2910 -580 2910 -490 {lab=g6}
N 3080 -640 3080 -610 {lab=vdda}
N 3080 -610 3080 -580 {lab=vdda}
N 3080 -550 3080 -520 {lab=out}
N 3040 -580 3040 -490 {lab=g6}
N 3210 -640 3210 -610 {lab=vdda}
N 3210 -610 3210 -580 {lab=vdda}
N 3210 -550 3210 -520 {lab=out}
N 3170 -580 3170 -490 {lab=g6}
N 3340 -640 3340 -610 {lab=vdda}
N 3340 -610 3340 -580 {lab=vdda}
N 3340 -550 3340 -520 {lab=out}
N 3300 -580 3300 -490 {lab=g6}
N 2560 -640 2690 -640 {lab=vdda}
N 2690 -640 2820 -640 {lab=vdda}
N 2820 -640 2950 -640 {lab=vdda}
N 2950 -640 3080 -640 {lab=vdda}
N 3080 -640 3210 -640 {lab=vdda}
N 3210 -640 3340 -640 {lab=vdda}
N 2560 -460 2560 -430 {lab=vdda}
N 2560 -430 2560 -400 {lab=vdda}
N 2560 -370 2560 -340 {lab=out}
N 2520 -400 2520 -310 {lab=g6}
N 2690 -460 2690 -430 {lab=vdda}
N 2690 -430 2690 -400 {lab=vdda}
N 2690 -370 2690 -340 {lab=out}
N 2650 -400 2650 -310 {lab=g6}
N 2820 -460 2820 -430 {lab=vdda}
N 2820 -430 2820 -400 {lab=vdda}
N 2820 -370 2820 -340 {lab=out}
N 2780 -400 2780 -310 {lab=g6}
N 2950 -460 2950 -430 {lab=vdda}
N 2950 -430 2950 -400 {lab=vdda}
N 2950 -370 2950 -340 {lab=out}
N 2910 -400 2910 -310 {lab=g6}
N 3080 -460 3080 -430 {lab=vdda}
N 3080 -430 3080 -400 {lab=vdda}
N 3080 -370 3080 -340 {lab=out}
N 3040 -400 3040 -310 {lab=g6}
N 2560 -460 2690 -460 {lab=vdda}
N 2690 -460 2820 -460 {lab=vdda}
N 2820 -460 2950 -460 {lab=vdda}
N 2950 -460 3080 -460 {lab=vdda}
N 2560 -700 2690 -700 {lab=out}
N 2690 -700 2820 -700 {lab=out}
N 2820 -700 2950 -700 {lab=out}
N 2950 -700 3080 -700 {lab=out}
N 3080 -700 3210 -700 {lab=out}
N 3210 -700 3340 -700 {lab=out}
N 3340 -700 3440 -700 {lab=out}
N 2480 -670 2520 -670 {lab=g6}
N 2520 -670 2650 -670 {lab=g6}
N 2650 -670 2780 -670 {lab=g6}
N 2780 -670 2910 -670 {lab=g6}
N 2910 -670 3040 -670 {lab=g6}
N 3040 -670 3170 -670 {lab=g6}
N 3170 -670 3300 -670 {lab=g6}
N 2560 -520 2690 -520 {lab=out}
N 2690 -520 2820 -520 {lab=out}
N 2820 -520 2950 -520 {lab=out}
N 2950 -520 3080 -520 {lab=out}
N 3080 -520 3210 -520 {lab=out}
N 3210 -520 3340 -520 {lab=out}
N 3340 -520 3440 -520 {lab=out}
N 2480 -490 2520 -490 {lab=g6}
N 2520 -490 2650 -490 {lab=g6}
N 2650 -490 2780 -490 {lab=g6}
N 2780 -490 2910 -490 {lab=g6}
N 2910 -490 3040 -490 {lab=g6}
N 3040 -490 3170 -490 {lab=g6}
N 3170 -490 3300 -490 {lab=g6}
N 2560 -340 2690 -340 {lab=out}
N 2690 -340 2820 -340 {lab=out}
N 2820 -340 2950 -340 {lab=out}
N 2950 -340 3080 -340 {lab=out}
N 3080 -340 3440 -340 {lab=out}
N 2480 -310 2520 -310 {lab=g6}
N 2520 -310 2650 -310 {lab=g6}
N 2650 -310 2780 -310 {lab=g6}
N 2780 -310 2910 -310 {lab=g6}
N 2910 -310 3040 -310 {lab=g6}
N 2480 -670 2480 -490 {lab=g6}
N 2480 -490 2480 -310 {lab=g6}
N 2480 -310 2480 0 {lab=g6}
N 2480 0 2520 0 {lab=g6}
N 2520 0 2660 0 {lab=g6}
N 2660 0 2780 0 {lab=g6}
N 3440 -700 3440 -520 {lab=out}
N 3440 -520 3440 -340 {lab=out}
N 3440 -340 3440 130 {lab=out}
N 3440 130 3440 260 {lab=out}
N 3440 290 3440 320 {lab=vssa}
N 3440 320 3440 350 {lab=vssa}
N 3020 440 3020 470 {lab=out}
N 3020 530 3020 550 {lab=po}
N 3020 550 3020 580 {lab=po}
N 3020 550 3100 550 {lab=po}
N 3100 550 3190 550 {lab=po}
N 3190 550 3190 580 {lab=po}
N 3020 610 3020 640 {lab=vssa}
N 3420 440 3420 470 {lab=out}
N 3420 530 3420 640 {lab=vssa}
N -250 640 1570 640 {lab=vssa}
N 1570 640 1880 640 {lab=vssa}
N 1880 640 3020 640 {lab=vssa}
N 3020 640 3190 640 {lab=vssa}
N 3190 640 3420 640 {lab=vssa}
C {devices/ipin.sym} -250 -330 0 0 {name=p1 lab=in}
C {devices/opin.sym} 3680 130 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 2180 -190 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} 2380 140 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -250 300 0 0 {name=p5 lab=sel800}
C {devices/ipin.sym} -100 -280 0 0 {name=p6 lab=sel800_b}
C {devices/ipin.sym} 740 150 0 0 {name=p7 lab=t0}
C {devices/ipin.sym} -250 340 0 0 {name=p8 lab=t0_b}
C {devices/ipin.sym} 940 150 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} -250 380 0 0 {name=p10 lab=t1_b}
C {devices/ipin.sym} 1140 150 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -250 420 0 0 {name=p12 lab=t2_b}
C {devices/iopin.sym} -200 -600 0 1 {name=p13 lab=ibn}
C {devices/iopin.sym} 220 -760 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -250 640 0 1 {name=p15 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 -280 0 0 {name=R5b W=1 L=74.58 model=res_high_po spiceprefix=X mult=1}
T {800 ns part of R5, shorted by M9 at
200 ns; lengths set so that the whole
chain peaks at 800 ns at code 3} 420 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -280 0 0 {name=M9 W=40 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {range switch, 0.13 to 0.2 k at ss
-20 C with the node at 1.3 to 1.45
V, so it sits inside R5a} -160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -170 0 0 {name=R5a W=1 L=15.42 model=res_high_po spiceprefix=X mult=1}
T {R5 at 200 ns, switch included: the
chain peaks at 200 ns at code 3} 420 -190 0 0 0.2 0.2 {}
C {devices/capa.sym} 440 20 0 0 {name=Cw_n5 value=20f m=1}
T {about 170 um of met2 at 0.12 fF/um,
R5 and C5 bank to the pair gates} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 20 0 0 {name=C5f model=cap_mim_m3_1 W=36.02 L=36.02 MF=1 spiceprefix=X}
T {0.72 Cu less the 0.27 pF already on
n5 (pair gates, wires, resistor), Cu
= 4 pF} 495 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 20 0 0 {name=C5t0 model=cap_mim_m3_1 W=14.00 L=14.00 MF=1 spiceprefix=X}
T {0.1 Cu} 850 62 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 20 0 0 {name=C5t1 model=cap_mim_m3_1 W=19.88 L=19.88 MF=1 spiceprefix=X}
T {0.2 Cu} 1050 62 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 20 0 0 {name=C5t2 model=cap_mim_m3_1 W=28.18 L=28.18 MF=1 spiceprefix=X}
T {0.4 Cu} 1250 62 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 150 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.6 k on, 0.2 ns with C5t0, small
drain when off} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 150 0 0 {name=M11 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice M10 for twice the plate} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 150 0 0 {name=M12 W=16 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four times M10 for four times the
plate} 1160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -140 0 0 {name=M1a W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet pair, 100 uA and 1.8 mS a side,
lower 1/f and thermal noise than
nfet. L of 0.5 keeps the gate near
0.2 pF (0.7 pF above the loop
bandwidth)} 1070 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 -140 0 0 {name=M1b W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second half of the n5 side, own
mismatch draw} 1530 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -140 0 1 {name=M2a W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1a} 1930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2050 -140 0 1 {name=M2b W=500 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M1b} 2075 -112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 60 0 0 {name=M17 W=800 L=1 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode on ibn holds both pair
drains at the same voltage, so the
pair adds no systematic offset} 1300 78 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 60 0 1 {name=M18 W=800 L=1 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M17} 1930 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 230 0 0 {name=M3 W=160 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {degenerated mirror, its noise
current is close to 4kT/Rs} 1895 262 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1590 230 0 1 {name=M4 W=160 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M3} 1410 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 320 0 0 {name=Rs3 W=2 L=23.5 model=res_high_po spiceprefix=X mult=1}
T {4.2 k, 0.42 V drop} 1900 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1570 320 0 0 {name=Rs4 W=2 L=23.5 model=res_high_po spiceprefix=X mult=1}
T {matches Rs3} 1590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3420 290 0 0 {name=M5 W=480 L=1 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4.1 mS at 250 uA keeps the output
pole far above the loop crossover} 3340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 100 2 0 {name=Cab model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF holds the M6 gate to vdda, so
M6 is a plain 250 uA source and vdda
ripple stays off out; 250 uA covers
the rising edges} 2740 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2660 130 0 0 {name=l200 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 -170 0 0 {name=M19a W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {triode pfets, about 1 Mohm, bias the
M6 gate from pb. Corner 24 to 44
kHz, far above the dominant pole.
From pb, not pbf, so the filtered
line stays apart from M6} 2920 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 -80 0 0 {name=M19b W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M19a} 2920 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2590 250 0 0 {name=Rz W=4 L=2.2 model=res_high_po spiceprefix=X mult=1}
T {270 ohm, about 1/gm of M5, cancels
the Miller zero} 2490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2590 340 0 0 {name=Cc1 model=cap_mim_m3_1 W=75 L=75 MF=1 spiceprefix=X}
T {11.3 pF, 8 MHz closed loop at 200 ns} 2490 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2790 250 0 0 {name=M15 W=80 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {adds Cc2 at 800 ns. x1 sits near
0.85 V, so a single nfet has 2 V of
drive and little resistance} 2710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2810 340 0 0 {name=Cc2 model=cap_mim_m3_1 W=131.5 L=131.5 MF=1 spiceprefix=X}
T {34.7 pF more, 2 MHz closed loop at
800 ns} 2710 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 500 0 0 {name=Cx model=cap_mim_m3_1 W=150 L=150 MF=1 spiceprefix=X}
T {45 pF on out at 800 ns. It cuts the
output-stage noise that the loop
cannot suppress above 2 MHz} 2960 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 610 0 0 {name=M16 W=400 L=0.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {grounds the Cx plate at 800 ns} 2800 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -540 0 1 {name=M8 W=96 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ibn sink, wide so the cascode gates
sit low enough for the pair at ss
-20 C} -230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -540 0 0 {name=M14 W=96 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ibn into the pfet diode} 290 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -680 0 0 {name=M13 W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet unit, 10 uA} 80 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -680 0 0 {name=M20a W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {triode pfets with Cbf filter the
pfet gate line, corner 19 to 36 kHz} 460 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -590 0 0 {name=M20b W=1 L=19 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M20a} 470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -610 2 0 {name=Cbf model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF} 640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 -160 0 0 {name=R1 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
T {divider units of 2.3 k, 9.2 k in
all. Parallel 2.3 k gives 6.2
nV/rtHz and 49 uA into the reference follower at 0.45
V} 1900 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 -70 0 0 {name=R2 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 2390 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 20 0 0 {name=R3 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 2390 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 110 0 0 {name=R4 W=2 L=13 model=res_high_po spiceprefix=X mult=1}
T {matches R1, gain of 2 from the ratio} 2390 156 0 0 0.2 0.2 {}
C {devices/capa.sym} 2420 250 0 0 {name=Cw_x1 value=40f m=1}
T {about 330 um of met1 at 0.12 fF/um,
M4 drain to M5 gate, Rz and M15} 2200 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 10 0 0 {name=Cw_inv value=20f m=1}
T {about 170 um of met1 at 0.12 fF/um,
divider tap to the M2 gates} 1965 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 3420 500 0 0 {name=Cw_out value=0.5p m=1}
T {bottom plates of Cc1 and Cc2 (23000
um2 of m3 at 0.02 fF/um2) and 400 um
of met2 to the pin} 3490 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -110 0 0 {name=Cw_tail value=30f m=1}
T {about 250 um of met1 at 0.12 fF/um
across the pair} 1050 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3190 610 0 0 {name=Cw_po value=0.45p m=1}
T {bottom plate of Cx, 22500 um2 of m3
at 0.02 fF/um2} 3180 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 -760 0 0 {name=M6a W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2670 -760 0 0 {name=M6b W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -760 0 0 {name=M6c W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2930 -760 0 0 {name=M6d W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3060 -760 0 0 {name=M6e W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3190 -760 0 0 {name=M6f W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3320 -760 0 0 {name=M6g W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 -580 0 0 {name=M6h W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2670 -580 0 0 {name=M6i W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -580 0 0 {name=M6j W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2930 -580 0 0 {name=M6k W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3060 -580 0 0 {name=M6l W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3190 -580 0 0 {name=M6m W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3320 -580 0 0 {name=M6n W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 -400 0 0 {name=M6o W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2670 -400 0 0 {name=M6p W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -400 0 0 {name=M6q W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2930 -400 0 0 {name=M6r W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3060 -400 0 0 {name=M6s W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -760 0 0 {name=M7a W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1430 -760 0 0 {name=M7b W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -760 0 0 {name=M7c W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1690 -760 0 0 {name=M7d W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -760 0 0 {name=M7e W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -760 0 0 {name=M7f W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -760 0 0 {name=M7g W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -580 0 0 {name=M7h W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1430 -580 0 0 {name=M7i W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -580 0 0 {name=M7j W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1690 -580 0 0 {name=M7k W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -580 0 0 {name=M7l W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -580 0 0 {name=M7m W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -580 0 0 {name=M7n W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=M7o W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1430 -400 0 0 {name=M7p W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -400 0 0 {name=M7q W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1690 -400 0 0 {name=M7r W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -400 0 0 {name=M7s W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -400 0 0 {name=M7t W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M6a to M6s: 19 units of 1.25 pfet units, 250 uA, each its own instance so that each draws its own mismatch} 2500 -880 0 0 0.2 0.2 {}
T {M7a to M7t: 20 units, 200 uA tail, each its own instance} 1260 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l1 lab=vssa}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l2 lab=vssa}
C {devices/lab_wire.sym} 380 -740 0 0 {name=l3 lab=pb}
C {devices/lab_wire.sym} 440 -635 0 0 {name=l4 lab=f1}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l5 lab=vssa}
C {devices/lab_pin.sym} 400 -590 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 700 -660 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l8 lab=pbf}
C {devices/lab_wire.sym} 160 -230 0 0 {name=l9 lab=r5m}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l12 lab=vssa}
C {devices/lab_wire.sym} 360 -40 0 0 {name=l13 lab=n5}
C {devices/lab_pin.sym} 440 50 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 640 50 0 0 {name=l15 lab=vssa}
C {devices/lab_wire.sym} 840 95 0 0 {name=l16 lab=p0}
C {devices/lab_pin.sym} 840 210 0 0 {name=l17 lab=vssa}
C {devices/lab_wire.sym} 1040 95 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l19 lab=vssa}
C {devices/lab_wire.sym} 1240 95 0 0 {name=l20 lab=p2}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l22 lab=vssa}
C {devices/lab_wire.sym} 1495 -80 0 0 {name=l23 lab=c1}
C {devices/lab_wire.sym} 1990 -80 0 0 {name=l24 lab=cd}
C {devices/lab_pin.sym} 1530 60 0 0 {name=l25 lab=ibn}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l26 lab=ibn}
C {devices/lab_wire.sym} 1880 110 0 0 {name=l27 lab=xd}
C {devices/lab_wire.sym} 1570 275 0 0 {name=l28 lab=s4}
C {devices/lab_wire.sym} 1880 275 0 0 {name=l29 lab=s3}
C {devices/lab_pin.sym} 1550 320 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1860 320 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 1470 230 0 0 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l33 lab=vssa}
C {devices/lab_pin.sym} 1320 -820 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 1320 -640 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 2220 -310 0 1 {name=l37 lab=pbf}
C {devices/lab_wire.sym} 1640 -200 0 0 {name=l38 lab=tail}
C {devices/lab_wire.sym} 2280 -115 0 0 {name=l39 lab=d1}
C {devices/lab_wire.sym} 2280 65 0 0 {name=l40 lab=d2}
C {devices/lab_wire.sym} 2230 -40 0 0 {name=l41 lab=inv}
C {devices/lab_pin.sym} 2150 40 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 2260 -160 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 2260 -70 0 0 {name=l44 lab=vssa}
C {devices/lab_pin.sym} 2260 20 0 0 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 2260 110 0 0 {name=l46 lab=vssa}
C {devices/lab_wire.sym} 2410 190 0 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l48 lab=vssa}
C {devices/lab_wire.sym} 2590 295 0 0 {name=l49 lab=xz}
C {devices/lab_pin.sym} 2570 250 0 0 {name=l50 lab=vssa}
C {devices/lab_wire.sym} 2810 295 0 0 {name=l51 lab=xs}
C {devices/lab_pin.sym} 2770 250 0 0 {name=l52 lab=sel800}
C {devices/lab_pin.sym} 2910 250 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 2780 -220 0 0 {name=l54 lab=pb}
C {devices/lab_wire.sym} 2780 -125 0 0 {name=l55 lab=r1}
C {devices/lab_pin.sym} 2740 -170 0 0 {name=l56 lab=vssa}
C {devices/lab_pin.sym} 2740 -80 0 0 {name=l57 lab=vssa}
C {devices/lab_pin.sym} 2560 -820 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 2560 -640 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2560 -460 0 0 {name=l60 lab=vdda}
C {devices/lab_wire.sym} 2520 0 0 0 {name=l61 lab=g6}
C {devices/lab_pin.sym} 3440 350 0 1 {name=l62 lab=vssa}
C {devices/lab_wire.sym} 3100 550 0 0 {name=l63 lab=po}
C {devices/lab_pin.sym} 2980 610 0 0 {name=l64 lab=sel800}
