* baseline: idle output above vref, from a transient, trim code 3, 800 ns
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 ledrion
.nodeset v(xdut.csa)={csa_idle}
.save v(out) v(vref) v(xdut.csa)
.control
set num_threads=1
set csa_node = xdut.csa
tran 1n 2u 0 1n
.include $ROOT/benches/start_check.ctl
meas tran level avg v(out) from=1u to=2u
meas tran reference avg v(vref) from=1u to=2u
let vbl_mv = 1e3 * (level - reference)
print vbl_mv
.endc
.end
