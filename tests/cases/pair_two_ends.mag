magic
tech sky130A
magscale 1 2
timestamp 1797806272
<< checkpaint >>
rect -1583 -3360 1583 3360
<< nwell >>
rect -323 -2100 323 2100
<< mvpmos >>
rect -229 -2000 -29 2000
rect 29 -2000 229 2000
<< mvpdiff >>
rect -287 1988 -229 2000
rect -287 -1988 -275 1988
rect -241 -1988 -229 1988
rect -287 -2000 -229 -1988
rect -29 1988 29 2000
rect -29 -1988 -17 1988
rect 17 -1988 29 1988
rect -29 -2000 29 -1988
rect 229 1988 287 2000
rect 229 -1988 241 1988
rect 275 -1988 287 1988
rect 229 -2000 287 -1988
<< mvpdiffc >>
rect -275 -1988 -241 1988
rect -17 -1988 17 1988
rect 241 -1988 275 1988
<< poly >>
rect -229 2081 -29 2097
rect -229 2047 -213 2081
rect -45 2047 -29 2081
rect -229 2000 -29 2047
rect 29 2081 229 2097
rect 29 2047 45 2081
rect 213 2047 229 2081
rect 29 2000 229 2047
rect -229 -2047 -29 -2000
rect -229 -2081 -213 -2047
rect -45 -2081 -29 -2047
rect -229 -2097 -29 -2081
rect 29 -2047 229 -2000
rect 29 -2081 45 -2047
rect 213 -2081 229 -2047
rect 29 -2097 229 -2081
<< polycont >>
rect -213 2047 -45 2081
rect 45 2047 213 2081
rect -213 -2081 -45 -2047
rect 45 -2081 213 -2047
<< locali >>
rect -229 2047 -213 2081
rect -45 2047 -29 2081
rect 29 2047 45 2081
rect 213 2047 229 2081
rect -275 1988 -241 2004
rect -275 -2004 -241 -1988
rect -17 1988 17 2004
rect -17 -2004 17 -1988
rect 241 1988 275 2004
rect 241 -2004 275 -1988
rect -229 -2081 -213 -2047
rect -45 -2081 -29 -2047
rect 29 -2081 45 -2047
rect 213 -2081 229 -2047
<< viali >>
rect -213 2047 -45 2081
rect 45 2047 213 2081
rect -275 -1988 -241 1988
rect -17 -1988 17 1988
rect 241 -1988 275 1988
rect -213 -2081 -45 -2047
rect 45 -2081 213 -2047
<< metal1 >>
rect -225 2081 -33 2087
rect -225 2047 -213 2081
rect -45 2047 -33 2081
rect -225 2041 -33 2047
rect 33 2081 225 2087
rect 33 2047 45 2081
rect 213 2047 225 2081
rect 33 2041 225 2047
rect -281 1988 -235 2000
rect -281 -1988 -275 1988
rect -241 -1988 -235 1988
rect -281 -2000 -235 -1988
rect -23 1988 23 2000
rect -23 -1988 -17 1988
rect 17 -1988 23 1988
rect -23 -2000 23 -1988
rect 235 1988 281 2000
rect 235 -1988 241 1988
rect 275 -1988 281 1988
rect 235 -2000 281 -1988
rect -225 -2047 -33 -2041
rect -225 -2081 -213 -2047
rect -45 -2081 -33 -2047
rect -225 -2087 -33 -2081
rect 33 -2047 225 -2041
rect 33 -2081 45 -2047
rect 213 -2081 225 -2047
rect 33 -2087 225 -2081
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 20 l 1 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
