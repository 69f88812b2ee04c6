"""A 100 fC pulse in both ranges at tt: peak, peaking time and doc/pulse.png."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import bench

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "ledrion.sim.pulse" / "spec" / "pulse"

subprocess.run(["signoff", "sim", "signoff/ledrion.toml", "pulse", "--corner", "tt", "--at", "range=0,1"],
               cwd=ROOT, check=True)

figure, axes = plt.subplots(figsize=(6.4, 3.6))
for range_, label in ((0, "200 ns range"), (1, "800 ns range")):
    folder, = RUNS.glob(f"tt_range_{range_}*")
    shot = bench.shot(folder / "pulse_sig.txt", folder / "pulse_ref.txt")
    print(f"{label}: {shot.charge * 1e15:.1f} fC gives {shot.pulse.amplitude * 1e3:.2f} mV "
          f"({shot.gain_mv_fc:.3f} mV/fC), peaking at {shot.pulse.peaking_time * 1e9:.0f} ns")
    axes.plot((shot.time - shot.centroid) * 1e6, shot.signal * 1e3, label=label)

axes.set_xlabel("time after the charge's centroid (us)")
axes.set_ylabel("output above idle (mV)")
axes.set_title("100 fC at 270 pF, tt, 3.3 V, 27 C, code 3 (extracted CSA core)")
axes.set_xlim(-0.2, 4)
axes.grid(True, alpha=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(ROOT / "doc" / "pulse.png", dpi=100)
print("wrote doc/pulse.png", file=sys.stderr)
