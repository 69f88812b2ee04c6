"""The model against the transistors: the 100 fC peak at 800 ns (the model_peak row) and at 200 ns,
the ENC at 270 pF, the DC transimpedance and the tail, from a model fitted at this corner to the
transistor channel's blocks."""

from benches import channel_model as cm
from meas import enc, modelfit

for where, _, range_, label, channel, trans in cm.each_range():
    for key, value in channel.instance_parameters().items():
        print(f"# {label} ns model {key} = {value:.5g}")

    t, v, model = cm.model_pulse(where, f"model_r{range_}", channel, range_)
    error = modelfit.peak_error_pct(model.amplitude, trans.peak)
    model_tail = cm.tail_share(t, v, model, cm.tail_after(range_))
    trans_enc = enc.enc_electrons(trans.noise_freq, trans.noise_density, trans.peak, cm.CHARGE)
    model_enc = cm.model_enc(where, f"model_enc_r{range_}", channel, range_)
    model_h0 = cm.model_dc(where, f"model_dc_r{range_}", channel)

    print(f"trans_peak_{label}_mv = {trans.peak * 1e3:.5g}")
    print(f"model_peak_{label}_mv = {model.amplitude * 1e3:.5g}")
    print(f"trans_tp_{label}_ns = {trans.peaking_time * 1e9:.5g}")
    print(f"model_tp_{label}_ns = {model.peaking_time * 1e9:.5g}")
    print(f"trans_tail_{label}_pct = {trans.tail * 100:.4g}")
    print(f"model_tail_{label}_pct = {model_tail * 100:.4g}")
    print(f"tail_diff_{label}_pct = {(model_tail - trans.tail) * 100:.3g}")
    print(f"trans_h0_{label}_kohm = {trans.h0 * 1e-3:.5g}")
    print(f"model_h0_{label}_kohm = {model_h0 * 1e-3:.5g}")
    print(f"h0_diff_{label}_pct = {(model_h0 / trans.h0 - 1) * 100:.3g}")
    print(f"trans_enc_{label}_e = {trans_enc:.5g}")
    print(f"model_enc_{label}_e = {model_enc:.5g}")
    print(f"cr_tau_z_{label}_ns = {channel.cr.tau_z * 1e9:.5g}")
    print(f"csa_rf_{label}_kohm = {channel.csa.rf * 1e-3:.5g}")
    if range_:
        print(f"peak_err_pct = {error:.4g}")
    else:
        print(f"peak_err_200_pct = {error:.4g}")
