* xtalk: 400 fC into channel a at 800 ns, code 3; channel b shares vref, vrefs and vgf
.param cdet=270p range=1 code=3 qin=400f tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice

* hit channel, on the fixture's detector and load
vref_a vref vref_a 0
vrefs_a vrefs vrefs_a 0
vgf_a vgf vgf_a 0
xa in out range trim2 trim1 trim0 vref_a vrefs_a vgf_a ibias vdda 0 ledrion

* neighbour: own detector, bias current and load, the same references and vgf
xapd_b det_b in_b apd
iibias_b vdda ibias_b 10u
xload_b out_b clk clk_b vdda sampled_load
vref_b vref vref_b 0
vrefs_b vrefs vrefs_b 0
vgf_b vgf vgf_b 0
xb in_b out_b range trim2 trim1 trim0 vref_b vrefs_b vgf_b ibias_b vdda 0 ledrion

* ngspice's operating point of two channels needs a start near the normal state
.nodeset v(vref)=1.3 v(vrefs)=1.3 v(vgf)=0.3 v(in)=1.3 v(in_b)=1.3 v(out)=1.36 v(out_b)=1.36
.nodeset v(xa.csa)=1.42 v(xb.csa)=1.42 v(xa.xloops.vgf_hold)=0.3 v(xb.xloops.vgf_hold)=0.3

.save v(xa.csa) v(out) v(out_b) v(qamp) v(qshape) v(vgf) v(vref) v(vrefs) v(xa.xloops.vgf_hold) v(xb.xloops.vgf_hold)
+ i(vref_a) i(vrefs_a) i(vgf_a) i(vref_b) i(vrefs_b) i(vgf_b)
.control
set num_threads=1
set wr_singlescale
set csa_node = xa.csa

* one sink of 0.5 uA per channel on the shared vgf
alter igf dc = 1u
tran 1n 12u 0 1n
.include $ROOT/benches/start_check.ctl

* DC current each channel returns into each shared pin, before the charge
meas tran i_vref_a avg i(vref_a) from=0.2u to=0.5u
meas tran i_vrefs_a avg i(vrefs_a) from=0.2u to=0.5u
meas tran i_vgf_a avg i(vgf_a) from=0.2u to=0.5u
meas tran i_vref_b avg i(vref_b) from=0.2u to=0.5u
meas tran i_vrefs_b avg i(vrefs_b) from=0.2u to=0.5u
meas tran i_vgf_b avg i(vgf_b) from=0.2u to=0.5u
let vref_ua_a = -1e6 * i_vref_a
let vrefs_ua_a = -1e6 * i_vrefs_a
let vgf_ua_a = -1e6 * i_vgf_a
let vref_ua_b = -1e6 * i_vref_b
let vrefs_ua_b = -1e6 * i_vrefs_b
let vgf_ua_b = -1e6 * i_vgf_b
print vref_ua_a vrefs_ua_a vgf_ua_a vref_ua_b vrefs_ua_b vgf_ua_b

wrdata xtalk_sig.txt v(out) v(out_b) v(qamp)*v(qshape) v(vgf) v(vref) v(vrefs) v(xa.xloops.vgf_hold) v(xb.xloops.vgf_hold)
alter vqamp dc = 0
tran 1n 12u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata xtalk_ref.txt v(out) v(out_b) v(vgf) v(vref) v(vrefs) v(xa.xloops.vgf_hold) v(xb.xloops.vgf_hold)
.endc
.end
