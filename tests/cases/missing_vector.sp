* expression on a node that does not exist
v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
op
let half = v(nowhere) / 2
print half
.endc
.end
