"""Phase margin from the double-injection runs that a loop bench wrote."""
import math
import os
import sys
from pathlib import Path

from meas import loop, spice

run = Path(os.environ.get("SIGNOFF_DIR", "."))
margins = {}
for stage in sys.argv[1:]:
    voltage = spice.read_wrdata(run / f"loop_{stage}_v.txt", 3)
    current = spice.read_wrdata(run / f"loop_{stage}_i.txt", 3)
    tv = voltage[:, 1] + 1j * voltage[:, 2]
    ti = current[:, 1] + 1j * current[:, 2]
    gain = loop.middlebrook(tv, ti)
    margins[stage] = loop.phase_margin(voltage[:, 0], gain)
    print(f"pm_{stage}_deg = {margins[stage]:.4g}")
    print(f"dc_{stage}_db = {20 * math.log10(abs(gain[0])):.4g}")
print(f"pm_deg = {min(margins.values()):.4g}")
