* rc low-pass with two measures that cannot succeed around a long table
v1 in 0 pulse(0 1 1u 10n 10n 5u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 10u
meas tran vmax max v(out)
meas tran tover when v(out)=5
print v(out)
meas tran tfind find v(zz) at=2u
.endc
.end
