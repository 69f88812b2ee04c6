"""ENC against detector capacitance, both ranges: the transistors at 0, 68, 135, 203 and 270 pF,
and the model from 0 pF to 300 pF beside them. Each source gets its least-squares line over
0 pF to 270 pF and its slope at 270 pF from the neighbouring points; the model also gets its line
over 0 pF to 300 pF. The model's noise is fitted to the transistors' output noise at 0 pF and
270 pF, so that 68, 135 and 203 pF check it. ENC is the integrated output noise over the peak per
electron of a 100 fC pulse at the same capacitance, at trim code 3; the transistor points carry
the drawn pair's gate resistance, as the ENC benches do. The results go to encslope.csv in the
run folder.
"""

import numpy as np

from benches import channel_model as cm
from benches import run
from meas import enc, slope

TRANSISTOR_PF = [0, 68, 135, 203, 270]
MODEL_PF = sorted(set(range(0, 301, 10)) | set(TRANSISTOR_PF))
SLOPE_AT = 270

rows = ["range_ns,source,cdet_pf,enc_e"]


def transistor_enc(where, noise_where, range_, trans, c):
    if abs(c * 1e-12 - cm.DETECTOR.cdet) < 1e-15:
        peak = trans.peak
    else:
        peak = run.shot(where, f"tr_r{range_}_c{c}", range_, cm.CODE, cm.CHARGE, cm.stop_for(range_),
                        cdet=f"{c}p").pulse.amplitude
    fitted = [cdet for cdet in trans.spectra if abs(cdet - c * 1e-12) < 1e-15]
    if fitted:
        freq, density = trans.spectra[fitted[0]]
    else:
        params = dict(cdet=f"{c}p", range=range_, code=cm.CODE, qin=0, tq="0.5u")
        freq, density = run.output_noise(noise_where, f"noise_r{range_}_c{c}", params)
    return enc.enc_electrons(freq, density, peak, cm.CHARGE)


for where, noise_where, range_, label, channel, trans in cm.each_range():
    model = {c: cm.model_enc(where, f"model_r{range_}_c{c}", channel, range_, c * 1e-12) for c in MODEL_PF}
    transistors = {}
    for c in TRANSISTOR_PF:
        transistors[c] = transistor_enc(where, noise_where, range_, trans, c)
        print(f"trans_enc_{label}_{c}pf_e = {transistors[c]:.5g}")
        print(f"model_enc_{label}_{c}pf_e = {model[c]:.5g}", flush=True)

    five = np.array(TRANSISTOR_PF, dtype=float)
    sweep = np.array(MODEL_PF, dtype=float)
    figures = {
        "trans": (slope.line(five, [transistors[c] for c in TRANSISTOR_PF]),
                  slope.slope_at(five, [transistors[c] for c in TRANSISTOR_PF], SLOPE_AT)),
        "model": (slope.line(five, [model[c] for c in TRANSISTOR_PF]),
                  slope.slope_at(sweep, [model[c] for c in MODEL_PF], SLOPE_AT)),
    }
    for source, ((line_slope, intercept), local) in figures.items():
        print(f"{source}_slope_{label}_e_pf = {line_slope:.4g}")
        print(f"{source}_intercept_{label}_e = {intercept:.5g}")
        print(f"{source}_slope_{label}_{SLOPE_AT}pf_e_pf = {local:.4g}")
    (model_slope, model_intercept), _ = figures["model"]
    (trans_slope, trans_intercept), trans_local = figures["trans"]
    print(f"# {label} ns, transistors: {trans_intercept:.0f} e- + {trans_slope:.3g} e-/pF (least squares, "
          f"{len(TRANSISTOR_PF)} points, 0 to 270 pF), {trans_local:.3g} e-/pF at {SLOPE_AT} pF (from 135 and 203 pF)")
    print(f"# {label} ns, model: {model_intercept:.0f} e- + {model_slope:.3g} e-/pF (least squares at the same "
          f"{len(TRANSISTOR_PF)} capacitances), {figures['model'][1]:.3g} e-/pF at {SLOPE_AT} pF (from 260 and 280 pF)")

    grid = np.array(range(0, 301, 10), dtype=float)
    on_grid = np.array([model[int(c)] for c in grid])
    wide_slope, wide_intercept = slope.line(grid, on_grid)
    departure = float(np.max(np.abs(on_grid - (wide_intercept + wide_slope * grid)) / on_grid)) * 100
    print(f"model_line300_slope_{label}_e_pf = {wide_slope:.4g}")
    print(f"model_line300_intercept_{label}_e = {wide_intercept:.5g}")
    print(f"model_line300_dev_{label}_pct = {departure:.3g}")

    rows += [f"{label},model,{c},{model[c]:.5g}" for c in MODEL_PF]
    rows += [f"{label},transistors,{c},{transistors[c]:.5g}" for c in TRANSISTOR_PF]

(where.folder / "encslope.csv").write_text("\n".join(rows) + "\n")
