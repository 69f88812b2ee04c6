* transistor whose model is not defined
v1 in 0 dc 1
r1 in out 1k
m1 out in 0 0 nosuchmodel w=1u l=1u
.control
set num_threads=1
op
.endc
.end
