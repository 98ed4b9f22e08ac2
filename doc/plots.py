"""Datasheet curves from the recorded runs"""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vband import fit, raw  # noqa: E402

CORNERS = {"tt_1v20_27": "tt, 1.20 V, 27 C", "ss_1v08_m20": "ss, 1.08 V, -20 C", "ff_1v32_85": "ff, 1.32 V, 85 C"}
STYLE = {"tt_1v20_27": "C0", "ss_1v08_m20": "C1", "ff_1v32_85": "C2"}


def table(name):
    """Finished runs of a recorded table, by corner."""
    path = ROOT / "runs" / name
    if not path.is_file():
        raise SystemExit(f"plots: no table {path.relative_to(ROOT)}; run the make target that records it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = {}
    for row in csv.DictReader(lines):
        if row["status"] == "ok":
            rows.setdefault(row["run"].split()[1], []).append(row)
    if not rows:
        raise SystemExit(f"plots: {name} holds no finished run")
    return rows


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, name):
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plt.close(fig)
    print(f"plots: wrote doc/{name}")


def by_frequency(row, pattern):
    """(frequency, value) pairs of the figures whose names match pattern with the frequency as its group."""
    points = []
    for key, value in row.items():
        match = re.fullmatch(pattern, key)
        if match and value not in ("", None):
            points.append((float(match[1]), float(value)))
    return sorted(points)


# Draw conversion gain over the band
rows = table("gain_band.csv")
fig, axes = figure("Conversion gain, LO 100 MHz below the tone, code 32", "RF (GHz)", "gain (dB)")
for corner, runs in rows.items():
    points = sorted((float(run["rf_ghz"]), float(run["gain_db"])) for run in runs)
    axes.plot(*zip(*points), "o-", color=STYLE[corner], label=CORNERS[corner])
axes.axhline(10, color="k", linestyle=":", label="specification, at least 10 dB")
save(fig, axes, "plot_gain_band.png")

# Draw S11 over the band
rows = table("s11.csv")
fig, axes = figure("Input match", "frequency (GHz)", "S11 (dB)")
for corner, runs in rows.items():
    axes.plot(*zip(*by_frequency(runs[0], r"s11_(\d+)ghz_db")), "o-", color=STYLE[corner], label=CORNERS[corner])
axes.axhline(-7, color="k", linestyle=":", label="specification, at most -7 dB")
save(fig, axes, "plot_s11.png")

# Draw the noise figure estimate over IF
rows = table("noise.csv")
fig, axes = figure("DSB noise figure estimate (Friis, from .noise)", "IF (Hz)", "NF (dB)")
for corner, runs in rows.items():
    axes.semilogx(*zip(*by_frequency(runs[0], r"nf_band_(\d+)hz_db")), "-", color=STYLE[corner], label=CORNERS[corner])
axes.axhline(9, color="k", linestyle=":", label="limit, at most 9 dB")
save(fig, axes, "plot_noise.png")

# Draw output against input power, transistors and model
rows = table("sweep_p1db.csv")
fig, axes = figure("Output at 100 MHz IF against input power, code 32", "input (dBm)", "output (dBV peak, differential)")
for corner, runs in rows.items():
    points = sorted((float(run["input_dbm"]), 20 * np.log10(float(run["if_amplitude_mv"]) / 1e3)) for run in runs)
    axes.plot(*zip(*points), "o", color=STYLE[corner], label=f"transistors, {CORNERS[corner]}")
    params = ROOT / "model" / "params" / f"{corner}.json"
    if params.is_file():
        params = json.loads(params.read_text())
        levels = np.linspace(-50, -20, 61)
        source = np.array([fit.amplitude(level) for level in levels])
        # the model's compression law, whose fundamental is 1 dB down at the fitted P1dB
        cubic = fit.law_cubic(fit.amplitude(params["p1db_dbm_fit"]))
        fundamental = fit.law_fundamental(source, cubic, params["compression_leak"])
        axes.plot(levels, 20 * np.log10(10 ** (params["gain_db"] / 20) * fundamental), "-", color=STYLE[corner], label=f"model, {CORNERS[corner]}")
save(fig, axes, "plot_compression.png")

# Draw the output offset against DAC code
rows = table("dactransfer.csv")
fig, axes = figure("Output offset against DAC code, LO off", "code", "bb_p - bb_n (mV)")
for corner, runs in rows.items():
    points = [(int(re.fullmatch(r"offset_code(\d+)_mv", key)[1]), float(value)) for key, value in runs[0].items()
              if re.fullmatch(r"offset_code(\d+)_mv", key) and value]
    axes.plot(*zip(*sorted(points)), ".-", color=STYLE[corner], label=CORNERS[corner])
save(fig, axes, "plot_dac.png")

# Draw one calibration after the supply ramp
run = ROOT / "build" / "runs" / "powerup.tt_1v20_27" / "spec" / "powerup" / "tt_1v20_27" / "powerup.raw"
if not run.is_file():
    raise SystemExit("plots: no powerup run at tt_1v20_27 under build/runs; run make powerup")
plot = raw.last(run)
t = plot["time"]
window = (t > 596e-9) & (t < 648e-9)
vdd = float(plot["v(vdd)"][-1])
code = sum((plot[f"v(code{bit})"] > vdd / 2) * (1 << bit) for bit in range(6))
fig, axes = figure("Calibration after power-up, tt, 1.20 V, 27 C", "time (ns)", "bb_p - bb_n (mV)")
axes.plot(t[window] * 1e9, (plot["v(bb_p)"] - plot["v(bb_n)"])[window] * 1e3, color="C0", linewidth=0.6, label="bb_p - bb_n")
codes = axes.twinx()
codes.step(t[window] * 1e9, code[window], where="post", color="C3", linewidth=0.8)
codes.set_ylabel("code", color="C3")
codes.set_ylim(0, 64)
save(fig, axes, "plot_calibration.png")
