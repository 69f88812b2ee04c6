* Bench fixture: detector, references, control pins and the output load
* Nodes for the deck: in, out, det, vdda, vref, vrefs, vgf, ibias, range, trim2..0, clk, clk_b.
* Subcircuits for further channels: apd (det in) and sampled_load (out clk clk_b vdda).
* Parameters the deck sets: cdet, range, code, qin (C), tq (s), and after the include ileak (A) where not 100 nA.

vsupply vdda 0 {vdd}

* APD: 270 pF, ileak of leakage (100 nA) with its shot noise, 2 ohm and 5 nH
.subckt apd det in
cdet det 0 {max(cdet, 1e-15)}
dleak 0 det apd_leak
rdet det det_s 2
ldet det_s in 5n
.ends
* a deck that sets ileak does so after this file; an IS of 1 aA stands in for none
.param ileak=100n
.model apd_leak d is={max(ileak, 1e-18)} n=1 cjo=0 eg=1e-3 xti=0
xapd det in apd

* charge: electrons leave det in a trapezoid, 2 ns edges and 18 ns of area
bq det 0 i = v(qamp) * v(qshape)
vqamp qamp 0 dc {qin / 18n}
vqshape qshape 0 pwl(0 0 {tq} 0 {tq + 2n} 1 {tq + 18n} 1 {tq + 20n} 0)

* reference DAC output, 1 kohm and the external 100 nF
vrefdac vref_dac 0 1.3
rref vref_dac vref 1k
cref vref 0 100n

* shaper reference, a second DAC output with its own bypass
vrefsdac vrefs_dac 0 1.3
rrefs vrefs_dac vrefs 1k
crefs vrefs 0 100n

* bias currents drawn from vdda
iibias vdda ibias 10u
vgfm vgf_sink 0 0
igf vgf vgf_sink 0.5u

* static controls through 1 kohm
vrange range_drv 0 {vdd * range}
rrange range_drv range 1k
vtrim2 trim2_drv 0 {vdd * floor(code / 4)}
rtrim2 trim2_drv trim2 1k
vtrim1 trim1_drv 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rtrim1 trim1_drv trim1 1k
vtrim0 trim0_drv 0 {vdd * (code - 2 * floor(code / 2))}
rtrim0 trim0_drv trim0 1k

* output load: 5 pF and the next stage's sampling switch into 1 pF
.subckt sampled_load out clk clk_b vdda
cload out 0 5p
xswn out clk hold 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp out clk_b hold vdda sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
chold hold 0 1p
.ends
xload out clk clk_b vdda sampled_load
vclk clk_drv 0 pulse(0 {vdd} 100n 2n 2n 48n 100n)
rclk clk_drv clk 100
vclkb clkb_drv 0 pulse({vdd} 0 100n 2n 2n 48n 100n)
rclkb clkb_drv clk_b 100

* idle levels at tt, as nodesets that steer the channel's hard DC point; each deck adds one on
* its CSA output with csa_idle, under the name that its channel gives that node, and the
* start-state check reads the range from start_range
.param vref_idle=1.2995 vrefs_idle=1.3062 in_idle=1.2996 csa_idle=1.5893 out_idle=1.3596 vgf_idle=0.4642
.csparam start_range={range}
.nodeset v(vref)={vref_idle} v(vrefs)={vrefs_idle} v(in)={in_idle} v(out)={out_idle} v(vgf)={vgf_idle}
