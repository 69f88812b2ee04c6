"""ENC at 270 pF: integrated .noise output over the peak of a 10 fC pulse."""

import sys

from benches import run
from meas import enc, spice
from meas.errors import MeasurementError

RANGE = int(sys.argv[1])
TEST_CHARGE = 10e-15

where = run.corner()
code = run.trim_code(where, RANGE)
test = run.shot(where, f"enc_r{RANGE}", RANGE, code, TEST_CHARGE, run.stop_for(RANGE))

# .noise at the output, every device's share kept; vrefdac only names the input
params = dict(cdet="270p", range=RANGE, code=code, qin=0, tq="0.5u")
control = f"""
alter vrefdac ac = 1
noise v(out) vrefdac dec 50 1k 1g 1
setplot noise1
wrdata noise_r{RANGE}.txt onoise_spectrum
setplot noise2
print all > contributors_r{RANGE}.txt
"""
run.simulate(where, f"noise_r{RANGE}", params, control)
spectrum = spice.read_wrdata(where.folder / f"noise_r{RANGE}.txt", 2)
electrons = enc.enc_electrons(spectrum[:, 0], spectrum[:, 1], test.pulse.amplitude, test.charge)

# largest contributors, from the integrated totals of each device
totals = {}
for line in (where.folder / f"contributors_r{RANGE}.txt").read_text().splitlines():
    name, _, value = line.partition("=")
    name = name.strip()
    if name.startswith("onoise_total.") or name.startswith("onoise_total_"):
        totals[name[len("onoise_total") + 1:]] = float(value) ** 2
if not totals:
    raise MeasurementError("no per-device noise in the noise summary")

# a device's own entries (thermal, flicker, ...) extend its name: keep device totals only
totals = {name: power for name, power in totals.items()
          if not any(name.startswith(other + sep) for other in totals if other != name for sep in "._")}
for name, power, share in enc.top_contributors(totals):
    print(f"# noise share {share * 100:6.2f} %  {power ** 0.5 * 1e6:8.3f} uV  {name}")

print(f"code = {code}")
print(f"enc_e = {electrons:.5g}")
