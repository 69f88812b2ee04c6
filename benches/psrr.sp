* psrr: rejection of vdda, vssa, vref and vrefs at the output, and the conversion gain that turns it into charge
.param cdet=270p range=1 code=3 qin=100f tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda vssa ledrion
* vssa pin rippled against the bench ground; detector, references and load stay on it
vssa_ripple vssa 0 dc 0 ac 0
.nodeset v(xdut.csa)={csa_idle}
.save v(out) v(vref) v(vrefs) v(vdda) v(vssa) v(qamp) v(qshape) v(in) v(xdut.csa) v(xdut.xloops.tail)
.control
set num_threads=1
set csa_node = xdut.csa
set wr_singlescale

* conversion gain: 100 fC less a quiet run
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata psrr_sig.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 0
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata psrr_ref.txt v(out) v(vref)

* small-signal runs about the idle point, the clock held at its levels at t = 0
op
.include $ROOT/benches/start_check.ctl

* vdda
alter vsupply ac = 1
ac dec 40 10k 30meg
let out_vdda = v(out) / v(vdda)
let csa_vdda = v(xdut.csa) / v(vdda)
let tail_vdda = v(xdut.xloops.tail) / v(vdda)
wrdata psrr_vdda.txt out_vdda csa_vdda tail_vdda
alter vsupply ac = 0

* vssa
alter vssa_ripple ac = 1
ac dec 40 10k 30meg
let out_vssa = v(out) / v(vssa)
wrdata psrr_vssa.txt out_vssa
alter vssa_ripple ac = 0

* vref and vrefs, from the pin
alter vrefdac ac = 1
ac dec 40 10k 30meg
let out_vref = v(out) / v(vref)
wrdata psrr_vref.txt out_vref
alter vrefdac ac = 0
alter vrefsdac ac = 1
ac dec 40 10k 30meg
let out_vrefs = v(out) / v(vrefs)
wrdata psrr_vrefs.txt out_vrefs
.endc
.end
