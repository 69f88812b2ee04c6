"""100 fC at every trim code in both ranges: peak and peaking time, waveforms for the datasheet."""

from benches import run

where = run.corner()
for range_, label in ((1, "800"), (0, "200")):
    for code in range(8):
        shot = run.shot(where, f"pulse_r{range_}_c{code}", range_, code, 100e-15, run.stop_for(range_))
        print(f"# {label} ns range, code {code}: {shot.pulse.amplitude * 1e3:.2f} mV "
              f"after {shot.pulse.peaking_time * 1e9:.1f} ns", flush=True)
        print(f"gain{label}_c{code}_mv_fc = {shot.gain_mv_fc:.5g}")
        print(f"tp{label}_c{code}_ns = {shot.pulse.peaking_time * 1e9:.5g}")
