* ref_loop: loop gain of the shaper reference buffer with the shaper's returns as its load
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 csa csa pz pz sk1 sk1 sk2 sk2 out out ref_out ref_fb ledrion_loops
.nodeset v(csa)={csa_idle}
vinj ref_j ref_out dc 0 ac 0
vsense ref_j ref_fb 0
iinj 0 ref_j dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set csa_node = csa
op
.include $ROOT/benches/start_check.ctl
alter vinj ac = 1
ac dec 40 10 1g
let tv = -v(ref_out) / v(ref_fb)
wrdata loop_ref_v.txt tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ti = i(vinj) / i(vsense)
wrdata loop_ref_i.txt ti
.endc
.end
