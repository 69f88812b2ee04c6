"""Peaking time in both ranges with the trim code found for this process at 27 C."""

from benches import run

where = run.corner()
for range_, label in ((1, "800"), (0, "200")):
    code = run.trim_code(where, range_)
    tp = run.peaking_time(where, range_, code)
    print(f"code{label} = {code}")
    print(f"tp{label}_ns = {tp * 1e9:.5g}")
