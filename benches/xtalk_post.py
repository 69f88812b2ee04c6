"""Cross-talk from the two-channel bench."""
import os
from pathlib import Path

from meas import crosstalk

run = Path(os.environ.get("SIGNOFF_DIR", "."))
found = crosstalk.from_runs(run / "xtalk_sig.txt", run / "xtalk_ref.txt")
print(f"# hit channel peaks at {found.peak * 1e3:.5g} mV; the neighbour's largest excursion "
      f"is {found.excursion * 1e6:.4g} uV at {found.t_excursion * 1e6:.4g} us")
print(f"xtalk_pct = {found.percent:.5g}")
