"""The datasheet's curves at tt, drawn from the runs that make curves leaves in build/curves."""

import csv
import io
import re
import sys
import traceback
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from meas import bench, crosstalk, leakage, linearity, loop, overload, spice
from meas.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "curves"
DOC = ROOT / "doc"
CORNER = "tt"
SOURCE = "tt (3.3 V, 27 C), schematic, CSA core extracted"
RANGES = ((1, "800 ns"), (0, "200 ns"))
AT = re.compile(r"_(cdet|range|code)_([^_]+)")
DPI = 90


def folders(bench_name) -> dict:
    """Run folders of a bench at tt, keyed by their parameters (cdet, range, code) as a dict's items."""
    base = RUNS / bench_name / "spec" / bench_name
    found = {}
    for folder in sorted(base.glob(f"{CORNER}*")):
        if folder.name != CORNER and not folder.name.startswith(f"{CORNER}_"):
            continue
        found[tuple(sorted((key, float(value)) for key, value in AT.findall(folder.name)))] = folder
    if not found:
        raise MeasurementError(f"no run of {bench_name} at {CORNER} in {base}: run make curves")
    return found


def folder(bench_name, **at) -> Path:
    key = tuple(sorted((name, float(value)) for name, value in at.items()))
    runs = folders(bench_name)
    if key not in runs:
        raise MeasurementError(f"no run of {bench_name} at {CORNER} with {at or 'the deck defaults'}")
    return runs[key]


def save(figure, name):
    """The figure as a PNG of at most 128 colours, which keeps the plots small."""
    path = DOC / name
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(drawn).convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"wrote doc/{name} ({path.stat().st_size // 1024} kB)")


# 100 fC at every trim code

def pulses():
    run = folder("pulses")
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for panel, (range_, label) in zip(axes, RANGES):
        for code in range(8):
            shot = bench.shot(run / f"pulse_r{range_}_c{code}_sig.txt", run / f"pulse_r{range_}_c{code}_ref.txt")
            panel.plot((shot.time - shot.centroid) * 1e6, shot.signal * 1e3, color=colours[code],
                       label=f"code {code}: {shot.pulse.amplitude * 1e3:.1f} mV, {shot.pulse.peaking_time * 1e9:.0f} ns")
        panel.set_xlim(-0.1, 4 if range_ else 1.2)
        panel.set_title(f"{label} range")
        panel.set_xlabel("time after the charge's centroid (us)")
        panel.set_ylabel("output above its idle level (mV)")
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7.5, title="trim code: peak, peaking time", title_fontsize=7.5)
    figure.suptitle(f"100 fC at 270 pF, every trim code, {SOURCE}")
    figure.tight_layout()
    save(figure, "pulses.png")


# linearity residuals, as the inl800 and inl200 benches measure them

def inl():
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (range_, label), marker in zip(RANGES, "os"):
        run = folder(f"inl{label.split()[0]}")
        shots = [bench.shot(run / f"inl_{index}.txt", run / "inl_ref.txt") for index in range(8)]
        charge = np.array([shot.charge for shot in shots])
        peak = np.array([shot.pulse.amplitude for shot in shots])
        residuals = linearity.residuals_pct(charge, peak)
        axes.plot(charge * 1e15, residuals, marker=marker,
                  label=f"{label} range: {np.max(np.abs(residuals)):.2f} % largest, full scale {np.max(peak) * 1e3:.0f} mV")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlabel("input charge (fC)")
    axes.set_ylabel("residual from the best line (% of full scale)")
    axes.set_title(f"Peak linearity, 4 fC to 400 fC\n{SOURCE}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "inl.png")


# loop gain of every loop that the stability benches open

def loop_gain(run, stage):
    voltage = spice.read_wrdata(run / f"loop_{stage}_v.txt", 3)
    current = spice.read_wrdata(run / f"loop_{stage}_i.txt", 3)
    return voltage[:, 0], loop.middlebrook(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])


def draw_loop(magnitude_axes, phase_axes, freq, gain, label, style):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = loop.crossovers(freq, gain)
    margin = min(pm for _, pm in crossings)
    line, = magnitude_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), style, label=f"{label}: {margin:.1f} deg")
    phase_axes.semilogx(freq, phase, style, color=line.get_color())
    for f_cross, _ in crossings:
        magnitude_axes.plot(f_cross, 0, "o", color=line.get_color(), markersize=4)
        phase_axes.plot(f_cross, np.interp(np.log(f_cross), np.log(freq), phase), "o", color=line.get_color(),
                        markersize=4)
    return margin


def loops():
    columns = [("CSA", "csa_loop", "csa"), ("CR follower", "sk_loop", "pz"), ("Sallen-Key 1", "sk_loop", "sk1"),
               ("Sallen-Key 2", "sk_loop", "sk2"), ("Output buffer and reference follower", None, None)]
    figure, axes = plt.subplots(2, len(columns), figsize=(17, 6.6), sharex=True)
    for index, (title, bench_name, stage) in enumerate(columns):
        magnitude_axes, phase_axes = axes[0, index], axes[1, index]
        if bench_name == "csa_loop":
            for (key, run), style in zip(sorted(folders("csa_loop").items()), ("-", "--", "-", "--")):
                at = dict(key)
                label = f"{at['cdet'] * 1e12:.0f} pF, {'800' if at['range'] else '200'} ns"
                draw_loop(magnitude_axes, phase_axes, *loop_gain(run, stage), label, style)
        elif bench_name == "sk_loop":
            for (key, run), style in zip(sorted(folders("sk_loop").items()), ("-", "--", "-", "--")):
                at = dict(key)
                label = f"{'800' if at['range'] else '200'} ns, code {at['code']:.0f}"
                draw_loop(magnitude_axes, phase_axes, *loop_gain(run, stage), label, style)
        else:
            draw_loop(magnitude_axes, phase_axes, *loop_gain(folder("buf_loop"), "buf"), "buffer, 800 ns", "-")
            draw_loop(magnitude_axes, phase_axes, *loop_gain(folder("ref_loop"), "ref"), "reference follower", "-")
        magnitude_axes.set_title(title, fontsize=10)
        magnitude_axes.axhline(0, color="black", linewidth=0.6)
        magnitude_axes.set_ylim(-60, 110)
        magnitude_axes.legend(fontsize=7, title="phase margin", title_fontsize=7)
        phase_axes.axhline(-180, color="black", linewidth=0.6, linestyle=":")
        phase_axes.axhline(180, color="black", linewidth=0.6, linestyle=":")
        phase_axes.set_xlabel("frequency (Hz)")
        for panel in (magnitude_axes, phase_axes):
            panel.grid(True, which="major", alpha=0.3)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("loop gain phase (deg)")
    figure.suptitle(f"Loop gain by double injection at each break, crossovers marked, {SOURCE}")
    figure.tight_layout()
    save(figure, "loops.png")


# power-up from zero

def powerup():
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 8), sharex=True)
    for range_, label in RANGES:
        run = folder("powerup", range=range_)
        data = spice.read_wrdata(run / "powerup_nodes.txt", 6)
        dc = spice.figures((run / "command.log").read_text())["dc_mv"]
        time = data[:, 0] * 1e6
        colour = "tab:blue" if range_ else "tab:orange"
        if range_:
            for column, name, style in ((1, "vdda", "k-"), (2, "vref", "-"), (3, "vrefs", "--")):
                axes[0].plot(time, data[:, column], style, label=name)
        axes[1].plot(time, data[:, 4], "--", color=colour, label=f"CSA output, {label} range")
        axes[1].plot(time, data[:, 5], "-", color=colour, label=f"out, {label} range")
        axes[2].plot(time, (data[:, 5] - data[:, 2]) * 1e3, color=colour, label=f"{label} range")
        axes[2].axhline(dc, color=colour, linestyle=":", label=f"DC point, {label} range ({dc:.2f} mV)")
    axes[0].set_ylabel("supply and references (V)")
    axes[1].set_ylabel("CSA output and out (V)")
    axes[2].set_ylabel("out above vref (mV)")
    axes[2].set_ylim(-50, 150)
    axes[2].set_xscale("log")
    axes[2].set_xlim(0.5, 1500)
    axes[2].set_xlabel("time after the ramps start (us)")
    for panel in axes:
        panel.grid(True, which="both", alpha=0.3)
        panel.legend(fontsize=7.5, loc="upper left")
    axes[0].set_title(f"Power-up from zero, 10 us ramps, code 3\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    save(figure, "powerup.png")


# two channels on shared references

def crosstalk_plot():
    run = folder("xtalk")
    time, hit, neighbour, onset = crosstalk.waveforms(run / "xtalk_sig.txt", run / "xtalk_ref.txt")
    found = crosstalk.crosstalk(time, hit, neighbour, onset)
    after = (time - onset) * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(after, hit * 1e3, label=f"hit channel, 400 fC: {found.peak * 1e3:.1f} mV peak")
    axes[1].plot(after, neighbour * 1e6, color="tab:red",
                 label=f"neighbour: {found.excursion * 1e6:.1f} uV largest ({found.percent:.4f} % of the peak)")
    axes[0].set_ylabel("hit channel's output (mV)")
    axes[1].set_ylabel("neighbour's output (uV)")
    axes[1].set_xlabel("time after the charge (us)")
    axes[1].set_xlim(-0.5, 6)
    for panel in axes:
        panel.axhline(0, color="black", linewidth=0.6)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    axes[0].set_title(f"Cross-talk on shared vref, vrefs and vgf, 800 ns, code 3, less a quiet run\n{SOURCE}",
                      fontsize=10)
    figure.tight_layout()
    save(figure, "crosstalk.png")


# leakage tolerance

def leakage_plot():
    run = folder("leakage")
    with open(run / "leakage.csv", newline="") as table:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(table)]
    if not rows:
        raise MeasurementError(f"{run / 'leakage.csv'}: no rows")
    column = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    current = column["leakage_na"]
    fit = leakage.fit_range(current * 1e-9, column["peak_mv"])
    share = leakage.deviation(current * 1e-9, column["peak_mv"]) * 100
    figure, axes = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(current, column["csa_limit_mv"], "k--", label="CSA linear limit (loop gain at half its idle value)")
    axes[0].plot(current, column["csa_top_mv"], "^-", label="CSA output at the top of 400 fC")
    axes[0].plot(current, column["csa_idle_mv"], "o-", label="CSA output, idle")
    axes[0].plot(current, column["out_idle_mv"] + column["peak_mv"], "v-", label="out at the 400 fC peak")
    axes[0].plot(current, column["out_idle_mv"], "s-", label="out, idle")
    axes[0].set_ylabel("level above vref (mV)")
    axes[0].set_ylim(-20, 1450)
    axes[0].legend(fontsize=7.5, ncol=2, loc="upper left")
    axes[1].plot(current, share, "o-", label="400 fC peak against its value at 100 nA")
    axes[1].axhspan(-2, 2, color="tab:green", alpha=0.12, label="within 2 %")
    low = f"{fit.low * 1e9:.0f} nA" if fit.low_found else f"{fit.low * 1e9:.0f} nA or less"
    high = f"{fit.high * 1e9:.0f} nA" if fit.high_found else f"at least {fit.high * 1e9:.0f} nA"
    axes[1].axvline(fit.low * 1e9, color="tab:red", linestyle=":", label=f"fits from {low} to {high}")
    axes[1].axvline(fit.high * 1e9, color="tab:red", linestyle=":")
    axes[1].set_ylabel("peak change (%)")
    axes[1].set_xlabel("detector leakage (nA)")
    axes[1].set_ylim(max(-25, share.min() - 2), max(5, share.max() + 2))
    axes[1].legend(fontsize=7.5)
    for panel in axes:
        panel.grid(True, alpha=0.3)
    axes[0].set_title(f"Leakage tolerance, 800 ns, code 3, 400 fC\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    save(figure, "leakage.png")


# recovery from 2 pC and 10 pC

def overload_plot():
    run = folder("overload")
    figure, axes = plt.subplots(2, 2, figsize=(11, 6.6), sharex="col")
    for column, (range_, label) in enumerate(RANGES):
        quiet = spice.read_wrdata(run / f"overload_r{range_}_quiet.txt", 6)
        for charge, colour in (("2", "tab:blue"), ("10", "tab:red")):
            data = spice.read_wrdata(run / f"overload_r{range_}_{charge}pc.txt", 6)
            t = data[:, 0]
            idle = {name: np.interp(t, quiet[:, 0], quiet[:, index]) for name, index in (("out", 1), ("csa", 2))}
            found = overload.recovery(t, {"out": data[:, 1], "csa": data[:, 2]}, idle, 0.5e-6, 1e-3)
            after = (t - 0.5e-6) * 1e6
            axes[0, column].plot(after, (data[:, 1] - data[:, 4]) * 1e3, color=colour, label=f"{charge} pC, out")
            axes[0, column].plot(after, (data[:, 2] - data[:, 4]) * 1e3, "--", color=colour, label=f"{charge} pC, CSA output")
            axes[1, column].plot(after, (data[:, 1] - idle["out"]) * 1e3, color=colour,
                                 label=f"{charge} pC: within 1 mV after {found.time * 1e6:.2f} us")
            axes[1, column].axvline(found.time * 1e6, color=colour, linestyle=":")
        axes[0, column].plot(after, (np.interp(t, quiet[:, 0], quiet[:, 1]) - data[:, 4]) * 1e3, "k-", linewidth=0.8,
                             label="out without charge")
        axes[1, column].axhspan(-1, 1, color="tab:green", alpha=0.12, label="within 1 mV of the idle run")
        axes[1, column].set_ylim(-5, 5)
        axes[1, column].set_xlabel("time after the charge (us)")
        axes[0, column].set_title(f"{label} range")
        for panel in axes[:, column]:
            panel.grid(True, alpha=0.3)
            panel.legend(fontsize=7.5)
    axes[0, 0].set_ylabel("level above vref (mV)")
    axes[1, 0].set_ylabel("out less its run without charge (mV)")
    figure.suptitle(f"Overload at 270 pF, code 3, {SOURCE}")
    figure.tight_layout()
    save(figure, "overload.png")


PLOTS = {"pulses": pulses, "inl": inl, "loops": loops, "powerup": powerup, "crosstalk": crosstalk_plot,
         "leakage": leakage_plot, "overload": overload_plot}


def main(names) -> int:
    failed = []
    for name in names or PLOTS:
        if name not in PLOTS:
            print(f"error: no plot {name}; the plots are {', '.join(PLOTS)}", file=sys.stderr)
            failed.append(name)
            continue
        try:
            PLOTS[name]()
        except (MeasurementError, OSError, KeyError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        print(f"no plot for: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
