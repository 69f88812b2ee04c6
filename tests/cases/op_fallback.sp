* op fallback: a current law with a step and no DC solution, settled by a transient
r1 n 0 1k
c1 n 0 1n
b1 n 0 i = v(n) > 0.5 ? 2m : -2m
.control
op
print v(n)
.endc
.end
