* inl200: peaks from 4 fC to 400 fC, 200 ns range, trim code 3
.param cdet=270p range=0 code=3 qin=0 tq=0.5u
.include $ROOT/spice/ledrion.spice
.include $ROOT/benches/fixture.spice
xdut in out range trim2 trim1 trim0 vref vgf ibias vdda 0 ledrion
.save v(out) v(vref) v(qamp) v(qshape)
.control
set num_threads=1
set wr_singlescale
tran 1n 2u 0 1n
wrdata inl_ref.txt v(out) v(vref)
let index = 0
foreach charge 4e-15 1e-14 2e-14 5e-14 1e-13 2e-13 3e-13 4e-13
  let amplitude = $charge / 18e-9
  alter vqamp dc = $&amplitude
  tran 1n 2u 0 1n
  wrdata inl_$&index.txt v(out) v(vref) v(qamp)*v(qshape)
  let index = index + 1
end
.endc
.end
