* sk_loop: loop gain of the follower and both Sallen-Key stages
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 csa csa pz_out pz_fb sk1_out sk1_fb sk2_out sk2_fb out out vrefs_int vrefs_int ledrion_loops
.nodeset v(csa)={csa_idle}
vinj_pz pz_j pz_out dc 0 ac 0
vsense_pz pz_j pz_fb 0
iinj_pz 0 pz_j dc 0 ac 0
vinj_sk1 sk1_j sk1_out dc 0 ac 0
vsense_sk1 sk1_j sk1_fb 0
iinj_sk1 0 sk1_j dc 0 ac 0
vinj_sk2 sk2_j sk2_out dc 0 ac 0
vsense_sk2 sk2_j sk2_fb 0
iinj_sk2 0 sk2_j dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set csa_node = csa
op
.include $ROOT/benches/start_check.ctl
alter vinj_pz ac = 1
ac dec 40 10 1g
let tv = -v(pz_out) / v(pz_fb)
wrdata loop_pz_v.txt tv
alter vinj_pz ac = 0
alter iinj_pz ac = 1
ac dec 40 10 1g
let ti = i(vinj_pz) / i(vsense_pz)
wrdata loop_pz_i.txt ti
alter iinj_pz ac = 0

alter vinj_sk1 ac = 1
ac dec 40 10 1g
let tv = -v(sk1_out) / v(sk1_fb)
wrdata loop_sk1_v.txt tv
alter vinj_sk1 ac = 0
alter iinj_sk1 ac = 1
ac dec 40 10 1g
let ti = i(vinj_sk1) / i(vsense_sk1)
wrdata loop_sk1_i.txt ti
alter iinj_sk1 ac = 0

alter vinj_sk2 ac = 1
ac dec 40 10 1g
let tv = -v(sk2_out) / v(sk2_fb)
wrdata loop_sk2_v.txt tv
alter vinj_sk2 ac = 0
alter iinj_sk2 ac = 1
ac dec 40 10 1g
let ti = i(vinj_sk2) / i(vsense_sk2)
wrdata loop_sk2_i.txt ti
alter iinj_sk2 ac = 0
.endc
.end
