* inl800: peaks from 4 fC to 400 fC, 800 ns range, trim code 3
.param cdet=270p range=1 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 ledrion
.nodeset v(xdut.csa)={csa_idle}
.save v(out) v(vref) v(qamp) v(qshape) v(xdut.csa)
.control
set num_threads=1
set csa_node = xdut.csa
set wr_singlescale
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_ref.txt v(out) v(vref)
* 4, 10, 20, 50, 100, 200, 300 and 400 fC, as the charge amplitude over 18 ns
alter vqamp dc = 2.22222e-07
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_0.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 5.55556e-07
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_1.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 1.11111e-06
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_2.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 2.77778e-06
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_3.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 5.55556e-06
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_4.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 1.11111e-05
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_5.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 1.66667e-05
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_6.txt v(out) v(vref) v(qamp)*v(qshape)
alter vqamp dc = 2.22222e-05
tran 1n 5u 0 1n
.include $ROOT/benches/start_check.ctl
wrdata inl_7.txt v(out) v(vref) v(qamp)*v(qshape)
.endc
.end
