"""Rate scan on the model: fixed-seed Poisson trains of 100 fC events, and of charges spread
evenly in log over 4 fC to 400 fC, at 1 kHz to 100 kHz in both ranges. For each record it prints
the realised rate (events less one over the time from the first event to the last), the
baseline shift (the output's average from the first event to the last, less the idle level) beside
Campbell's r Q H(0) (the realised rate, the train's mean charge and the transistors' DC
transimpedance from the model fit's current step), the
mean level where an event starts, the peak loss (one less the median over the events of each peak
above its starting level over the isolated pulse of the same charge, in per cent), the 5th
percentile of that ratio, and the share of events with a neighbour within the peak window (one and
a half peaking times). The median is the typical event; the 5th percentile shows the piled ones. The results go to ratescan.csv in the run folder.
"""

import numpy as np

from benches import channel_model as cm
from meas import pileup, pulse

RATES = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
COUNT = 200
START = 5e-6
TRAINS = {"fixed": 100e-15, "spread": pileup.log_uniform(4e-15, 400e-15)}

rows = ["range_ns,train,rate_hz,events,realised_rate_hz,mean_charge_fc,baseline_mv,campbell_mv,start_mv,"
        "peak_loss_pct,ratio_p05,piled_pct"]

for where, _, range_, label, channel, trans in cm.each_range():

    # the isolated pulse, with the same solver settings as the trains
    lone = pileup.Train(np.array([START]), np.array([100e-15]))
    t, v = cm.model_train(where, f"lone_r{range_}", channel, lone, START + 10e-6)
    iso = pileup.measure(t, v, channel.vout0, lone, 4e-6).amplitude[0]
    # counted from the charge's centroid, as every peaking time of the project
    peak_time = pulse.find_peak(t, v, START, origin=START + pileup.CENTROID).peaking_time
    window = 1.5 * peak_time
    gain = iso / 100e-15
    print(f"iso_peak_{label}_mv = {iso * 1e3:.5g}")
    print(f"iso_tp_{label}_ns = {peak_time * 1e9:.5g}")
    print(f"trans_h0_{label}_kohm = {trans.h0 * 1e-3:.5g}")
    print(f"model_h0_{label}_kohm = {cm.model_dc(where, f'model_dc_r{range_}', channel) * 1e-3:.5g}")

    for k, rate in enumerate(RATES):
        for j, (train_name, charges) in enumerate(TRAINS.items()):
            seed = 1000 * range_ + 10 * k + j + 1
            train = pileup.poisson_train(rate, COUNT, seed, START, charges)
            stop = train.times[-1] + 20 * peak_time
            name = f"train_r{range_}_{train_name}_{rate / 1e3:g}k"
            t, v = cm.model_train(where, name, channel, train, stop)
            result = pileup.measure(t, v, channel.vout0, train, window)
            ratio = result.amplitude / (gain * train.charges)
            baseline_mv = pileup.mean_shift(t, v, channel.vout0, train.times[0], train.times[-1]) * 1e3
            realised = pileup.realised_rate(train)
            campbell_mv = pileup.campbell_shift(realised, train.charges, trans.h0) * 1e3
            start_mv = float(np.mean(result.baseline)) * 1e3
            loss_pct = (1 - float(np.median(ratio))) * 100
            p05 = float(np.percentile(ratio, 5))
            piled_pct = float(np.mean(result.piled)) * 100
            key = f"{label}_{train_name}_{rate / 1e3:g}k"
            print(f"rate_{key}_hz = {realised:.5g}")
            print(f"baseline_{key}_mv = {baseline_mv:.4g}")
            print(f"campbell_{key}_mv = {campbell_mv:.4g}")
            print(f"start_{key}_mv = {start_mv:.4g}")
            print(f"peak_loss_{key}_pct = {loss_pct:.4g}")
            print(f"ratio_p05_{key} = {p05:.4g}")
            print(f"piled_{key}_pct = {piled_pct:.4g}")
            rows.append(f"{label},{train_name},{rate:g},{COUNT},{realised:.6g},{np.mean(train.charges) * 1e15:.5g},"
                        f"{baseline_mv:.5g},{campbell_mv:.5g},{start_mv:.5g},{loss_pct:.5g},{p05:.5g},{piled_pct:.4g}")

(where.folder / "ratescan.csv").write_text("\n".join(rows) + "\n")
