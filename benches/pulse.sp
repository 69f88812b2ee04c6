* pulse: 100 fC at 800 ns, trim code 3
.param cdet=270p range=1 code=3 qin=100f tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 ledrion
.nodeset v(xdut.csa)={csa_idle}
.save v(out) v(vref) v(qamp) v(qshape) v(vgf) v(in) v(xdut.csa)
.control
set num_threads=1
set csa_node = xdut.csa
set wr_singlescale
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
* operating point of Mf before the charge
meas tran vgf_v avg v(vgf) from=0.3u to=0.5u
meas tran vcsa avg v(xdut.csa) from=0.3u to=0.5u
meas tran vin avg v(in) from=0.3u to=0.5u
let mf_vds_mv = 1e3 * (vcsa - vin)
print vgf_v mf_vds_mv
wrdata pulse_sig.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 0
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata pulse_ref.txt v(out) v(vref)
.endc
.end
