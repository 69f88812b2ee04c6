"""Residual 3 us after the peak of a 400 fC pulse at 800 ns, with the trim found at 27 C."""

from benches import run
from meas import residual

where = run.corner()
code = run.trim_code(where, 1)
shot = run.shot(where, "residual", 1, code, 400e-15, 6e-6)
print(f"code = {code}")
print(f"resid_pct = {residual.residual_pct(shot.time, shot.signal, shot.onset):.4g}")
