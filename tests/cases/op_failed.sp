* op failed: the same law with nothing to settle it, so the transient fallback fails too
r1 n 0 1k
b1 n 0 i = v(n) > 0.5 ? 2m : -2m
.control
op
print v(n)
.endc
.end
