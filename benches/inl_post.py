"""Peak nonlinearity over the charges of an inl bench."""
import os
from pathlib import Path

from meas import bench, linearity

run = Path(os.environ.get("SIGNOFF_DIR", "."))
shots = [bench.shot(run / f"inl_{index}.txt", run / "inl_ref.txt") for index in range(8)]
for shot in shots:
    print(f"# {shot.charge * 1e15:7.2f} fC  peak {shot.pulse.amplitude * 1e3:8.3f} mV  at {shot.pulse.peaking_time * 1e9:6.1f} ns")
print(f"inl_pct = {linearity.inl_pct([s.charge for s in shots], [s.pulse.amplitude for s in shots]):.4g}")
