"""Figures of the channel benches"""

import os
from pathlib import Path

import numpy as np

from . import measure, noise, raw
from .measure import MeasureError

IF_HZ = 100e6
RF_HZ = 61e9
LO_HZ = 60.9e9
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
NOISE_GROUPS = [("dac", "xrx.xcore.xdac."), ("quad_loads", "xrx.xcore.xquad.xr"), ("quad", "xrx.xcore.xquad."), ("bias", "xrx.xbias.")]


def _calibration(plot, figures):
    """Calibration timing, codes and offsets before and after, from one transient plot."""
    t = plot["time"]
    vdd = measure.mean(t, plot["v(vdd)"], t[0], t[-1])
    threshold = vdd / 2
    differential = plot["v(bb_p)"] - plot["v(bb_n)"]
    bits = [plot[name] for name in CODE_BITS]

    enable = measure.first_crossing(t, plot["v(cal_en)"], threshold, name="cal_en")
    done = measure.first_crossing(t, plot["v(cal_done)"], threshold, after=enable, name="cal_done")
    figures["code_before"] = measure.word(t, bits, enable - 0.5e-9, threshold)
    figures["swap_before"] = int(measure.bit(t, plot["v(swap)"], enable - 0.5e-9, threshold))
    figures["cal_clocks"] = measure.count_edges(t, plot["v(clk)"], threshold, enable, done)

    before = measure.mean(t, differential, enable - 2e-9, enable)
    after = measure.mean(t, differential, done + 1.5e-9, done + 4.5e-9)
    figures["offset_before_signed_mv"] = before * 1e3
    figures["offset_before_mv"] = abs(before) * 1e3
    figures["offset_after_signed_mv"] = after * 1e3
    figures["offset_after_mv"] = abs(after) * 1e3
    figures["code_final"] = measure.word(t, bits, done + 1.5e-9, threshold)
    figures["code_end"] = measure.word(t, bits, t[-1], threshold)
    figures["cal_done_end"] = int(measure.bit(t, plot["v(cal_done)"], t[-1], threshold))
    return t, differential, vdd


def rx(folder):
    """Calibration, then conversion gain and power over the last two IF periods."""
    plot = raw.last(Path(folder) / "rx.raw")
    figures = {}
    t, differential, vdd = _calibration(plot, figures)

    stop = float(t[-1])
    start = stop - 2 / IF_HZ
    output, = measure.tones(t, differential, [IF_HZ], start, stop, step=1e-12)
    tone, leak = measure.tones(t, plot["v(rf_emf)"], [RF_HZ, LO_HZ], start, stop)
    figures["if_amplitude_mv"] = output * 1e3
    figures["rf_emf_mv"] = tone * 1e3
    figures["leak_emf_mv"] = leak * 1e3
    figures["gain_db"] = measure.gain_db(output, tone / 2)
    bases = [plot[name] for name in ("v(lo_base_p)", "v(lo_base_n)")]
    inside = (t >= start) & (t <= stop)
    figures["lo_base_mv"] = min(measure.tones(t, base, [LO_HZ], start, stop)[0] for base in bases) * 1e3
    figures["lo_base_swing_mv"] = max(np.ptp(base[inside]) / 2 for base in bases) * 1e3
    power = plot["v(vdd)"] * -plot["i(vsupply)"]
    figures["power_mw"] = measure.mean(t, power, start, stop) * 1e3
    return figures


def cal(folder):
    """Offsets before and after calibration, for one mismatch sample."""
    plot = raw.last(Path(folder) / "cal.raw")
    figures = {}
    _calibration(plot, figures)
    figures["residual_offset_mv"] = figures.pop("offset_after_mv")
    figures["residual_offset_signed_mv"] = figures.pop("offset_after_signed_mv")
    return figures


def stress(folder):
    """Largest collector-emitter voltage of any HBT, and largest quad base-collector voltage, over every run."""
    peaks, junctions = {}, {}
    for plot in raw.read(Path(folder) / "stress.raw"):
        for name in plot.names():
            if name.startswith(("vce_", "vbc_")):
                table = peaks if name.startswith("vce_") else junctions
                table[name] = max(table.get(name, -np.inf), float(np.max(plot[name])))
    if not peaks or not junctions:
        raise MeasureError("stress.raw holds no vce_ or no vbc_ vectors")
    device, vce = measure.worst(peaks)
    quad, vbc = measure.worst(junctions)
    return {"vce_max_v": vce, "vce_max_device": device, "vbc_quad_max_v": vbc, "vbc_quad_device": quad}


def startup(folder, design):
    """Settling of each bias current after a supply ramp, and after release from the zero-current state."""
    figures = {}
    for name, prefix in (("startup.raw", "settle"), ("startup_forced.raw", "forced_settle")):
        plot = raw.last(Path(folder) / name)
        t = plot["time"]
        times = {}
        for branch, current in design.items():
            wave = np.abs(plot[f"i(vsense_{branch})"])
            times[branch] = measure.settle_time(t, wave, current)
            figures[f"{prefix}_{branch}_ns"] = times[branch] * 1e9
            figures[f"{prefix}_final_{branch}_ma"] = float(wave[-1]) * 1e3
        _, slowest = measure.worst(times)
        figures[f"{prefix}_ns"] = slowest * 1e9
    return figures


def noise_estimate(folder, kelvin):
    """DSB noise figure from the front end's .noise, the core's .noise and a short conversion transient.

    The core's output noise at 100 MHz gives nf_dsb_db. Its output noise at
    10 kHz and 1 MHz, referred with the same front-end factor and conversion
    gain, gives the estimates where flicker noise adds to it.
    """
    folder = Path(folder)
    front = raw.last(folder / "noise_frontend.raw")
    core = raw.last(folder / "noise_core.raw")
    tran = raw.last(folder / "noise_gain.raw")

    input_density = float(np.abs(front["inoise_spectrum"][0]) ** 2)
    frontend_factor = noise.noise_factor(input_density, 50.0, kelvin)
    core_density = float(np.abs(core["onoise_spectrum"][0]) ** 2)

    t = tran["time"]
    stop = float(t[-1])
    start = stop - 1 / IF_HZ
    output, = measure.tones(t, tran["v(bb_p)"] - tran["v(bb_n)"], [IF_HZ], start, stop, step=1e-12)
    tone, _ = measure.tones(t, tran["v(rf_emf)"], [RF_HZ, LO_HZ], start, stop)
    gain = output / tone
    factor, core_term = noise.dsb_estimate(frontend_factor, core_density, gain)
    figures = {
        "nf_frontend_db": noise.db(frontend_factor),
        "core_noise_nv": core_density ** 0.5 * 1e9,
        "conversion_gain_db": measure.gain_db(output, tone / 2),
        "core_term": core_term,
        "nf_dsb_db": noise.db(factor),
    }
    for label, frequency in (("10khz", 10e3), ("1mhz", 1e6)):
        spectrum = raw.last(folder / f"noise_core_{label}.raw")
        density = noise.density_at(spectrum["frequency"], spectrum["onoise_spectrum"], frequency)
        factor, term = noise.dsb_estimate(frontend_factor, density, gain)
        figures[f"core_noise_{label}_nv"] = density ** 0.5 * 1e9
        figures[f"core_term_{label}"] = term
        figures[f"nf_dsb_{label}_db"] = noise.db(factor)
        if label == "10khz":
            for group, share in noise.shares(noise.contributions(spectrum), NOISE_GROUPS).items():
                figures[f"noise_10khz_{group}_pct"] = share
    return figures


def dacstep(folder):
    """DAC error at the comparator's sampling edge after each code step, in LSB of the DAC's own step."""
    folder = Path(folder)
    levels = {}
    for plot in raw.read(folder / "dacstep_op.raw"):
        threshold = float(plot["v(vdd)"][0]) / 2
        code = measure.word([0.0], [plot[name] for name in CODE_BITS], 0.0, threshold)
        levels[code] = float(plot["v(bb_p)"][0] - plot["v(bb_n)"][0])
    if 0 not in levels or 63 not in levels:
        raise MeasureError(f"dacstep_op.raw holds codes {sorted(levels)}, not both 0 and 63")
    lsb = (levels[63] - levels[0]) / 63
    if not lsb > 0:
        raise MeasureError(f"the DAC step is {lsb * 1e3:g} mV, so a higher code does not raise bb_p - bb_n")

    tran = raw.last(folder / "dacstep.raw")
    t = tran["time"]
    threshold = measure.mean(t, tran["v(vdd)"], t[0], t[-1]) / 2
    differential = tran["v(bb_p)"] - tran["v(bb_n)"]
    bits = [tran[name] for name in CODE_BITS]
    figures, errors = {}, {}
    for edge in measure.crossings(t, tran["v(clk)"], threshold):
        if edge - 0.2e-9 < t[0] or edge + 0.5e-9 > t[-1]:
            continue
        before = measure.word(t, bits, edge - 0.2e-9, threshold)
        after = measure.word(t, bits, edge + 0.5e-9, threshold)
        if before == after:
            continue
        if after not in levels:
            raise MeasureError(f"no settled level of code {after} in dacstep_op.raw")
        sample = measure.first_crossing(t, tran["v(xrx.clk_a)"], threshold, after=edge, rising=False, name="buffered clock")
        error = float(np.interp(sample, t, differential)) - levels[after]
        step = f"{before}_to_{after}"
        errors[step] = abs(error) / lsb
        figures[f"sample_delay_{step}_ns"] = (sample - edge) * 1e9
        figures[f"error_{step}_mv"] = error * 1e3
    if not errors:
        raise MeasureError("the code word never changes at a rising clock edge in dacstep.raw")
    worst, error_lsb = measure.worst(errors)
    figures["lsb_mv"] = lsb * 1e3
    figures["span_mv"] = lsb * 63 / 2 * 1e3
    figures["worst_step"] = worst
    figures["error_mv"] = abs(figures[f"error_{worst}_mv"])
    figures["error_lsb"] = error_lsb
    return figures


def kelvin():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the bench temperature is unknown")
    return float(celsius) + 273.15
