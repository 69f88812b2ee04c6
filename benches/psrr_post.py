"""Rejection of the supply and reference pins at the output, and its charge equivalent."""
import os
from pathlib import Path

from meas import bench, rejection

run = Path(os.environ.get("SIGNOFF_DIR", "."))
gain_mv_fc = bench.shot(run / "psrr_sig.txt", run / "psrr_ref.txt").gain_mv_fc
print(f"gain_mv_fc = {gain_mv_fc:.5g}")

# vdda: the row, with the CSA output and its tail beside it
freq, out = rejection.read(run / "psrr_vdda.txt", 0, 3)
supply = rejection.worst(freq, out)
print(f"psrr_db = {supply.rejection_db:.4g}")
print(f"psrr_mhz = {supply.freq / 1e6:.4g}")
print(f"psrr_fc_mv = {rejection.fc_per_mv(supply.gain, gain_mv_fc):.4g}")
print(f"psrr_1mhz_db = {-rejection.db(rejection.gain_at(freq, out, 1e6)):.4g}")
freq, csa = rejection.read(run / "psrr_vdda.txt", 1, 3)
print(f"psrr_csa_db = {rejection.worst(freq, csa).rejection_db:.4g}")
freq, tail = rejection.read(run / "psrr_vdda.txt", 2, 3)
moving = rejection.worst(freq, tail)
print(f"tail_mv_v = {moving.gain * 1e3:.4g}")
print(f"tail_mhz = {moving.freq / 1e6:.4g}")

# vssa
freq, out = rejection.read(run / "psrr_vssa.txt", 0, 1)
ground = rejection.worst(freq, out)
print(f"vssa_db = {ground.rejection_db:.4g}")
print(f"vssa_mhz = {ground.freq / 1e6:.4g}")

# vref and vrefs, as gains from the pin
for pin in ("vref", "vrefs"):
    freq, out = rejection.read(run / f"psrr_{pin}.txt", 0, 1)
    reference = rejection.worst(freq, out)
    print(f"{pin}_gain_db = {reference.gain_db:.4g}")
    print(f"{pin}_mhz = {reference.freq / 1e6:.4g}")
    print(f"{pin}_1mhz_db = {rejection.db(rejection.gain_at(freq, out, 1e6)):.4g}")
