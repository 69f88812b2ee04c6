magic
tech sky130A
magscale 1 2
timestamp 1797806272
<< checkpaint >>
rect -1454 3324 1454 3360
rect -1583 -3358 1583 3324
<< nwell >>
rect -323 -2098 323 2064
<< mvpmos >>
rect -229 -2036 -29 1964
rect 29 -2036 229 1964
<< mvpdiff >>
rect -287 1952 -229 1964
rect -287 -2024 -275 1952
rect -241 -2024 -229 1952
rect -287 -2036 -229 -2024
rect -29 1952 29 1964
rect -29 -2024 -17 1952
rect 17 -2024 29 1952
rect -29 -2036 29 -2024
rect 229 1952 287 1964
rect 229 -2024 241 1952
rect 275 -2024 287 1952
rect 229 -2036 287 -2024
<< mvpdiffc >>
rect -275 -2024 -241 1952
rect -17 -2024 17 1952
rect 241 -2024 275 1952
<< poly >>
rect -229 2045 -29 2061
rect -229 2011 -213 2045
rect -45 2011 -29 2045
rect -229 1964 -29 2011
rect 29 2045 229 2061
rect 29 2011 45 2045
rect 213 2011 229 2045
rect 29 1964 229 2011
rect -229 -2062 -29 -2036
rect 29 -2062 229 -2036
<< polycont >>
rect -213 2011 -45 2045
rect 45 2011 213 2045
<< locali >>
rect -229 2011 -213 2045
rect -45 2011 -29 2045
rect 29 2011 45 2045
rect 213 2011 229 2045
rect -275 1952 -241 1968
rect -275 -2040 -241 -2024
rect -17 1952 17 1968
rect -17 -2040 17 -2024
rect 241 1952 275 1968
rect 241 -2040 275 -2024
<< viali >>
rect -213 2011 -45 2045
rect 45 2011 213 2045
rect -275 -2024 -241 1952
rect -17 -2024 17 1952
rect 241 -2024 275 1952
<< metal1 >>
rect -225 2045 -33 2051
rect -225 2011 -213 2045
rect -45 2011 -33 2045
rect -225 2005 -33 2011
rect 33 2045 225 2051
rect 33 2011 45 2045
rect 213 2011 225 2045
rect 33 2005 225 2011
rect -281 1952 -235 1964
rect -281 -2024 -275 1952
rect -241 -2024 -235 1952
rect -281 -2036 -235 -2024
rect -23 1952 23 1964
rect -23 -2024 -17 1952
rect 17 -2024 23 1952
rect -23 -2036 23 -2024
rect 235 1952 281 1964
rect 235 -2024 241 1952
rect 275 -2024 281 1952
rect 235 -2036 281 -2024
<< properties >>
string gencell sky130_fd_pr__pfet_g5v0d10v5
string library sky130
string parameters w 20 l 1 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
