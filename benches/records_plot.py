"""Plots of the model's long records, from the CSV files that benches/ratescan.py and
benches/encslope.py write: python3 -m benches.records_plot ratescan|encslope CSV PNG."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import slope  # noqa: E402

COLOURS = {"800": "tab:blue", "200": "tab:red"}


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def ratescan(rows, png):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.8), sharex=True)
    for label in ("800", "200"):
        for train, style in (("fixed", "o"), ("spread", "s")):
            sel = [r for r in rows if r["range_ns"] == label and r["train"] == train]
            if not sel:
                sys.exit(f"no {train} train at {label} ns")
            rate = np.array([float(r["realised_rate_hz"]) for r in sel]) / 1e3
            name = f"{label} ns, {'100 fC' if train == 'fixed' else '4 fC to 400 fC'}"
            top.plot(rate, [float(r["baseline_mv"]) for r in sel], style, color=COLOURS[label], label=name,
                     markerfacecolor="none" if train == "spread" else COLOURS[label])
            top.plot(rate, [float(r["campbell_mv"]) for r in sel], ":", color=COLOURS[label], linewidth=1)
            worst = [max(100 * (1 - float(r["ratio_p05"])), 1e-3) for r in sel]
            bottom.plot(rate, worst, style + ("-" if train == "fixed" else "--"), color=COLOURS[label], label=name)
    top.plot([], [], "k:", linewidth=1, label="Campbell: rate x mean charge x transistors' H(0)")
    top.set_ylabel("baseline shift (mV)")
    top.set_yscale("log")
    bottom.set_ylabel("peak loss of the 5 % worst events (%)")
    bottom.set_yscale("log")
    bottom.set_xlabel("realised event rate (kHz)")
    for ax in (top, bottom):
        ax.set_xscale("log")
        ax.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7.5)
    top.set_title("Rate scan on the model fitted at tt, 200 events a record")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def encslope(rows, png):
    fig, ax = plt.subplots(figsize=(6.4, 4.6))
    for label in ("800", "200"):
        model = [r for r in rows if r["range_ns"] == label and r["source"] == "model"]
        trans = [r for r in rows if r["range_ns"] == label and r["source"] == "transistors"]
        if not model or not trans:
            sys.exit(f"no model or transistor points at {label} ns")
        c = np.array([float(r["cdet_pf"]) for r in model])
        e = np.array([float(r["enc_e"]) for r in model])
        ax.plot(c, e, "-", color=COLOURS[label], label=f"{label} ns, model")
        c = np.array([float(r["cdet_pf"]) for r in trans])
        e = np.array([float(r["enc_e"]) for r in trans])
        line_slope, intercept = slope.line(c, e)
        local = slope.slope_at(c, e, c.max())
        ax.plot(c, e, "o", color=COLOURS[label],
                label=f"{label} ns, transistors: {line_slope:.2f} e-/pF (0 to {c.max():.0f} pF), "
                      f"{local:.2f} e-/pF at {c.max():.0f} pF")
        ax.plot(c, intercept + line_slope * c, ":", color=COLOURS[label], linewidth=1)
    ax.set_xlabel("detector capacitance (pF)")
    ax.set_ylabel("ENC (e- rms)")
    ax.set_title("ENC against detector capacitance at tt, trim code 3")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7.5)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("ratescan", "encslope"):
        sys.exit("usage: python3 -m benches.records_plot ratescan|encslope CSV PNG")
    {"ratescan": ratescan, "encslope": encslope}[sys.argv[1]](read(sys.argv[2]), sys.argv[3])
