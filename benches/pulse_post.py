"""Gain, peaking time and idle level from the pulse bench."""
import os
from pathlib import Path

from meas import bench

run = Path(os.environ.get("SIGNOFF_DIR", "."))
shot = bench.shot(run / "pulse_sig.txt", run / "pulse_ref.txt")
print(f"gain_mv_fc = {shot.gain_mv_fc:.5g}")
print(f"tp_ns = {shot.pulse.peaking_time * 1e9:.5g}")
print(f"idle_mv = {shot.idle_mv:.5g}")
