v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vgf}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vgf_hold}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=ibn_ref}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=itail}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=isink}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=icn}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=icp}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=ibn_pz}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=ibn_sk1}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=ibn_sk2}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=ibn_buf}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=vdda}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=vssa}
T {Bias: master mirror, reference currents, Mf replica and held gate line} 0 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mn0 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {master diode, 10 uA, about 1 V} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=Mn1 W=7.6 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=itail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vssa}
T {19 uA to the tail reference} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=Mn2 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=icp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vssa}
T {10 uA, PMOS cascode gate} 910 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=Mn3 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vssa}
T {10 uA into the PMOS master} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=Mp0 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdda}
T {PMOS master diode, 10 uA} 1750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=Mp1 W=18.8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=vbpf}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=isink}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdda}
T {23.5 uA to the sink reference} 2170 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=Mp2 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=vbpf}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=icn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vdda}
T {10 uA, NMOS cascode gate} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 260 0 0 {name=Mp3 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 lab=vbpf}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 lab=ibn_pz}
C {devices/lab_pin.sym} 440 260 0 1 {name=l32 lab=vdda}
T {10 uA, follower} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=Mp4 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 230 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 lab=vbpf}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 lab=ibn_sk1}
C {devices/lab_pin.sym} 860 260 0 1 {name=l36 lab=vdda}
T {10 uA, first Sallen-Key} 910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 260 0 0 {name=Mp5 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l38 lab=vbpf}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l39 lab=ibn_sk2}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l40 lab=vdda}
T {10 uA, second Sallen-Key} 1330 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 260 0 0 {name=Mp6 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l42 lab=vbpf}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l43 lab=ibn_buf}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l44 lab=vdda}
T {10 uA, output buffer} 1750 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 260 0 0 {name=Mr1 W=64 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l45 lab=vref}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l46 lab=vgf}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l47 lab=vgf}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l48 lab=vref}
T {Mf replica, 4 x 8 units in a well on vref: 0.5 uA sets Mf near 1 Mohm} 2170 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=Mr2 W=64 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=vref}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=vgf}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=vgf}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=vref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 520 0 0 {name=Mr3 W=64 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l53 lab=vref}
C {devices/lab_pin.sym} 400 520 0 0 {name=l54 lab=vgf}
C {devices/lab_pin.sym} 440 550 0 1 {name=l55 lab=vgf}
C {devices/lab_pin.sym} 440 520 0 1 {name=l56 lab=vref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 520 0 0 {name=Mr4 W=64 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 490 0 1 {name=l57 lab=vref}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 lab=vgf}
C {devices/lab_pin.sym} 860 550 0 1 {name=l59 lab=vgf}
C {devices/lab_pin.sym} 860 520 0 1 {name=l60 lab=vref}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=Rfn W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 490 0 0 {name=l61 lab=ibias}
C {devices/lab_pin.sym} 1260 550 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l63 lab=vssa}
T {NMOS mirror filter, 500 kohm} 1330 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 520 0 0 {name=Cfn model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1680 490 0 0 {name=l64 lab=vbn}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l65 lab=vssa}
T {20 pF: 16 kHz, master noise kept out of the shaping band} 1750 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=Rfp W=1 L=1500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l67 lab=vbpf}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l68 lab=vssa}
T {PMOS mirror filter, 500 kohm} 2170 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=Cfp model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l69 lab=vbpf}
C {devices/lab_pin.sym} 0 810 0 0 {name=l70 lab=vdda}
T {20 pF, 16 kHz} 70 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 780 0 0 {name=Cw_vgf_hold value=100f m=1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l71 lab=vgf_hold}
C {devices/lab_pin.sym} 420 810 0 0 {name=l72 lab=vssa}
T {gate line to Mf and cr_pz, 600 um met2} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=Rh W=1 L=2400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 750 0 0 {name=l73 lab=vgf}
C {devices/lab_pin.sym} 840 810 0 0 {name=l74 lab=vgf_hold}
C {devices/lab_pin.sym} 820 780 0 0 {name=l75 lab=vssa}
T {800 kohm: with Ch, 40 us, so the charge that a hit puts on the gates hardly reaches the shared pin} 910 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 780 0 0 {name=Ch model=cap_mim_m3_1 W=25 L=25 MF=40 spiceprefix=X}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l76 lab=vgf_hold}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l77 lab=vssa}
T {50 pF to vssa, not vref: the gates' 0.35 pC at 400 fC moves the line by 7 mV and stays off the CSA reference} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 780 0 0 {name=Mp7 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l202 lab=vbpf}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l203 lab=ibn_ref}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l204 lab=vdda}
T {10 uA, shaper reference buffer} 1750 820 0 0 0.2 0.2 {}
