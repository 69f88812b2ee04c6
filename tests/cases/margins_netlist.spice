* a two-cell netlist as an extraction writes it: devices renamed, one cascode split in two
* instances with drain and source swapped, a kit device inside a subcircuit
.subckt amp in fb out tail ibn vdda vssa
Xf0 drive in tail vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=10
Xf1 tail fb load vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=10
Xf2 load load vdda vdda sky130_fd_pr__pfet_g5v0d10v5
+ w=10 l=3 m=3
Xf3 drive load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=3 m=3
Cw0 drive out 2.5e-15
.ends
.subckt top in out vdda vssa
xa1 in out out t1 ib vdda vssa amp
xa2 out o2 o2 t2 ib vdda vssa amp
Mraw x in vssa vssa nmos_plain w=1u l=1u
.ends
