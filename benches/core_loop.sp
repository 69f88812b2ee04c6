* core_loop: CSA loop gain on the drawn core; the other leaves are included as schematic subcircuits
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/build/subckt/bias.spice
.include $ROOT/build/subckt/csa_load.spice
.include $ROOT/build/subckt/cr_pz.spice
.include $ROOT/build/subckt/sallen_key.spice
.include $ROOT/build/subckt/out_buf.spice
.include $ROOT/build/subckt/ctl.spice
.include $ROOT/build/subckt/ref_buf.spice
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 csa_out csa_fb pz pz sk1 sk1 sk2 sk2 out out vrefs_int vrefs_int ledrion_loops
.nodeset v(csa_out)={csa_idle} v(csa_fb)={csa_idle}
vinj csa_j csa_out dc 0 ac 0
vsense csa_j csa_fb 0
iinj 0 csa_j dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set csa_node = csa_out
op
.include $ROOT/benches/start_check.ctl
alter vinj ac = 1
ac dec 40 10 1g
let tv = -v(csa_out) / v(csa_fb)
wrdata loop_csa_v.txt tv
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ti = i(vinj) / i(vsense)
wrdata loop_csa_i.txt ti
.endc
.end
