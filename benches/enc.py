"""ENC at 270 pF: integrated .noise output over the peak of a 10 fC pulse."""

import sys

from benches import run
from meas import enc, pulse, spice
from meas.errors import MeasurementError

RANGE = int(sys.argv[1])
TEST_CHARGE = 10e-15

where, gate_ohms = run.with_gate_resistance(run.corner())
for net, ohm in gate_ohms.items():
    print(f"rg_{net}_ohm = {ohm:.4g}")
code = run.trim_code(where, RANGE)
test = run.shot(where, f"enc_r{RANGE}", RANGE, code, TEST_CHARGE, run.stop_for(RANGE), csa=True)

# the CSA's own rise at 270 pF, 10 % to 90 % of its peak
csa = spice.read_wrdata(where.folder / f"enc_r{RANGE}_csa.txt", 2)
csa_rise = pulse.rise_time(csa[:, 0], csa[:, 1], test.onset)

# .noise at the output, summed over devices
params = dict(cdet="270p", range=RANGE, code=code, qin=0, tq="0.5u")
freq, density = run.output_noise(where, f"noise_r{RANGE}", params, contributors=f"contributors_r{RANGE}.txt")
electrons = enc.enc_electrons(freq, density, test.pulse.amplitude, test.charge)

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

# noise power from the stages after the CSA: the CR stage, both Sallen-Key stages and the buffer
after_csa = enc.share_of(totals, ["xpz", "xsk1", "xsk2", "xbuf"])

print(f"csa_rise_ns = {csa_rise * 1e9:.4g}")
print(f"post_csa_share_pct = {after_csa * 100:.4g}")
print(f"code = {code}")
print(f"enc_e = {electrons:.5g}")
