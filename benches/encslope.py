"""ENC against detector capacitance: the model from 0 pF to 300 pF in both ranges, with the slope
of a straight-line fit in e-/pF, and the transistors at 0, 135 and 270 pF. The model's noise is
fitted to the transistors' output noise at 0 pF and 270 pF, so that 135 pF is the point that
checks it. ENC is the integrated output noise over the peak per electron of a 100 fC pulse at the
same capacitance, at trim code 3; the transistor points carry the drawn pair's gate resistance,
as the ENC benches do. The results go to encslope.csv in the run folder.
"""

import numpy as np

from benches import channel_model as cm
from benches import run
from meas import enc

MODEL_PF = np.arange(0, 301, 10)
TRANSISTOR_PF = [0, 135, 270]

rows = ["range_ns,source,cdet_pf,enc_e"]

for where, noise_where, range_, label, channel, trans in cm.each_range():
    model = np.array([cm.model_enc(where, f"model_r{range_}_c{c}", channel, range_, c * 1e-12) for c in MODEL_PF])
    slope, intercept = np.polyfit(MODEL_PF, model, 1)
    worst = float(np.max(np.abs(model - (intercept + slope * MODEL_PF)) / model)) * 100
    rows += [f"{label},model,{c},{e:.5g}" for c, e in zip(MODEL_PF, model)]
    print(f"enc_slope_{label}_e_pf = {slope:.4g}")
    print(f"enc_intercept_{label}_e = {intercept:.5g}")
    print(f"line_dev_{label}_pct = {worst:.3g}")

    for c in TRANSISTOR_PF:
        if c == 270:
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
        electrons = enc.enc_electrons(freq, density, peak, cm.CHARGE)
        model_here = float(np.interp(c, MODEL_PF, model))
        rows.append(f"{label},transistors,{c},{electrons:.5g}")
        print(f"trans_enc_{label}_{c}pf_e = {electrons:.5g}")
        print(f"model_enc_{label}_{c}pf_e = {model_here:.5g}")

(where.folder / "encslope.csv").write_text("\n".join(rows) + "\n")
