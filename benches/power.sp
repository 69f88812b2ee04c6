* power: supply power of the idle channel, from a transient
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 ledrion
.nodeset v(xdut.csa)={csa_idle}
.save i(vsupply) i(vrefdac) i(vrefsdac) v(vdda) v(out) v(vref) v(xdut.csa)
.control
set num_threads=1
set csa_node = xdut.csa
tran 1n 2u 0 1n
.include $ROOT/benches/start_check.ctl
meas tran supply avg i(vsupply) from=1u to=2u
meas tran reference avg i(vrefdac) from=1u to=2u
meas tran shaper avg i(vrefsdac) from=1u to=2u
meas tran rail avg v(vdda) from=1u to=2u
let p_mw = -1e3 * (rail * supply + 1.3 * (reference + shaper))
print p_mw
.endc
.end
