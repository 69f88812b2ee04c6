* rc low-pass, measures and a table that all succeed
v1 in 0 pulse(0 1 1u 10n 10n 5u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 10u
meas tran vmax max v(out)
meas tran trise when v(out)=0.5
let gain_mv_fc = 0.7
print gain_mv_fc
wrdata rc.txt v(out) v(in)
.endc
.end
