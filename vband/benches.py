"""Figures of the channel benches"""

import os
from pathlib import Path

import numpy as np

from . import fit, measure, noise, raw
from .measure import MeasureError

IF_HZ = 100e6
RF_HZ = 61e9
LO_HZ = 60.9e9
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
# The quad's loads are its rppd resistors (r3_cmc instance nr1), whatever the
# schematic or the extraction names them.
NOISE_GROUPS = [("dac", r"xrx\.xcore\.xdac\."), ("quad_loads", r"xrx\.xcore\.xquad\.\w+\.nr1$"), ("quad", r"xrx\.xcore\.xquad\."), ("bias", r"xrx\.xbias\.")]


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


def sweep(folder):
    """Input power, output amplitude and gain over the last IF period, code held."""
    folder = Path(folder)
    plot = raw.last(folder / "sweep.raw")
    t = plot["time"]
    stop = float(t[-1])
    start = stop - 1 / IF_HZ

    # take the LO frequency that the deck printed, with the tone 100 MHz above it
    lo_hz = LO_HZ
    log = folder / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            name, _, value = line.partition("=")
            if name.strip() == "lo_ghz":
                lo_hz = round(float(value.split()[0]) * 1e9 / IF_HZ) * IF_HZ

    # fit the tone and the LO leak together, since the leak is the larger at low levels
    output, = measure.tones(t, plot["v(bb_p)"] - plot["v(bb_n)"], [IF_HZ], start, stop, step=1e-12)
    tone, _ = measure.tones(t, plot["v(rf_emf)"], [lo_hz + IF_HZ, lo_hz], start, stop)
    if tone < 1e-6:
        raise MeasureError(f"no tone at {(lo_hz + IF_HZ) / 1e9:g} GHz in v(rf_emf)")
    return {
        "rf_ghz": (lo_hz + IF_HZ) / 1e9,
        "input_dbm": fit.dbm(tone / 2),
        "if_amplitude_mv": output * 1e3,
        "gain_db": measure.gain_db(output, tone / 2),
    }


def powerup(folder):
    """Calibration after the supply ramp, read once the supply is up."""
    plot = raw.last(Path(folder) / "powerup.raw")
    t = plot["time"]
    ramp_end = measure.first_crossing(t, plot["v(vdd)"], 0.99 * float(plot["v(vdd)"][-1]), name="supply ramp")
    settled = t >= ramp_end + 50e-9
    if np.count_nonzero(settled) < 2:
        raise MeasureError("powerup.raw ends before the supply has settled")
    vectors = {name: plot[name][settled] for name in plot.names()}
    figures = {"ramp_end_ns": ramp_end * 1e9}
    _calibration(raw.Plot(plot.name, plot.flags, vectors), figures)
    figures["enable_after_ramp_ns"] = measure.first_crossing(t, plot["v(cal_en)"], float(plot["v(vdd)"][-1]) / 2, name="cal_en") * 1e9 - figures["ramp_end_ns"]
    return figures


def latch(folder):
    """Comparator decisions through the channel's baseband: timing margin, kickback left after the swap, delays and current."""
    plots = raw.read(Path(folder) / "latch.raw")
    lsb = _dac_step([plot for plot in plots if "time" not in plot])
    runs = {}
    for plot in plots:
        if "time" in plot:
            code, swap, evaluations = _latch_run(plot)
            runs.setdefault(code, {}).setdefault("idle" if not evaluations else swap, []).append(plot)
    if not runs:
        raise MeasureError("latch.raw holds no transient runs")

    figures = {"lsb_mv": lsb * 1e3}
    margins, inputs, rises, falls, holds, currents, kicks = [], [], [], [], [], [], {}
    wrong = 0
    for code, by_state in sorted(runs.items()):
        if sorted(by_state, key=str) != [0, 1, "idle"] or any(len(group) != 1 for group in by_state.values()):
            raise MeasureError(f"code {code} needs one run with swap low, one with swap high and one idle run")
        idle = by_state["idle"][0]
        shifts = []
        for swap in (0, 1):
            decisions = _decisions(by_state[swap][0], idle, swap)
            if {decision["high"] for decision in decisions} != {True, False}:
                raise MeasureError(f"code {code}, swap {swap}: the test input did not take both signs")
            for decision in decisions:
                margins.append(decision["margin"])
                inputs.append(abs(decision["input"]))
                wrong += decision["wrong"]
                (rises if decision["high"] else falls).extend(decision["delay"])
                holds.extend(decision["hold"])
            shifts.append(float(np.mean([decision["shift"] for decision in decisions])))
            currents.append(_clocked_current(by_state[swap][0], idle))
        kicks[code] = float(np.mean(shifts))
        figures[f"kickback_code{code}_mv"] = kicks[code] * 1e3

    figures["decisions"] = len(margins)
    figures["wrong_decisions"] = wrong
    figures["margin_ps"] = measure.worst(margins, largest=False)[1] * 1e12
    figures["input_min_mv"] = min(inputs) * 1e3
    if rises:
        figures["clk_to_comp_rise_ps"] = max(rises) * 1e12
    if falls:
        figures["clk_to_comp_fall_ps"] = max(falls) * 1e12
    if holds:
        figures["comp_hold_ps"] = min(holds) * 1e12
    worst_code, worst_kick = measure.worst({code: abs(kick) for code, kick in kicks.items()})
    figures["kickback_lsb"] = worst_kick / lsb
    figures["kickback_worst_code"] = worst_code
    figures["clocked_current_ua"] = float(np.mean(currents)) * 1e6
    return figures


LATCH_INPUT_MIN = 0.4e-3
LATCH_NODES = ("v(xrx.xcore.xcomp.latch_p)", "v(xrx.xcore.xcomp.latch_n)")


def _dac_step(operating):
    """One LSB of bb_p - bb_n, from the operating points at codes 0 and 63."""
    ends = {}
    for plot in operating:
        point = np.zeros(1)
        code = measure.word(point, [plot[name] for name in CODE_BITS], 0.0, float(plot["v(vdd)"][0]) / 2)
        ends[code] = float(plot["v(bb_p)"][0] - plot["v(bb_n)"][0])
    if 0 not in ends or 63 not in ends:
        raise MeasureError(f"latch.raw needs operating points at codes 0 and 63, not {sorted(ends)}")
    step = (ends[63] - ends[0]) / 63
    if not step > 0:
        raise MeasureError(f"the DAC step {step:g} V is not positive")
    return step


def _latch_run(plot):
    """Code, swap state and whether the clock ran, at the end of a transient run."""
    t = plot["time"]
    threshold = measure.mean(t, plot["v(vdd)"], t[0], t[-1]) / 2
    code = measure.word(t, [plot[name] for name in CODE_BITS], t[-1], threshold)
    swap = int(measure.bit(t, plot["v(swap)"], t[-1], threshold))
    return code, swap, len(measure.crossings(t, plot["v(clk_buf)"], threshold, rising=False)) > 0


def _decisions(plot, idle, swap):
    """Each evaluation between a falling and the next rising edge of clk_buf."""
    t = plot["time"]
    vdd = measure.mean(t, plot["v(vdd)"], t[0], t[-1])
    comp = plot["v(comp)"]
    differential = plot["v(bb_p)"] - plot["v(bb_n)"]
    undisturbed = np.interp(t, idle["time"], idle["v(bb_p)"] - idle["v(bb_n)"])
    split = np.abs(plot[LATCH_NODES[0]] - plot[LATCH_NODES[1]])
    falls = measure.crossings(t, plot["v(clk_buf)"], vdd / 2, rising=False)
    rises = measure.crossings(t, plot["v(clk_buf)"], vdd / 2)

    decisions = []
    for fall in falls:
        # The clock starts high, so its first fall ends no SAR cycle
        if not len(rises) or fall < rises[0]:
            continue
        later = rises[rises > fall]
        if not len(later) or later[0] > t[-1] - 50e-12:
            continue
        sample = float(later[0])
        window = sample - fall
        value = float(np.interp(fall, t, undisturbed))
        if abs(value) < LATCH_INPUT_MIN:
            raise MeasureError(f"test input {value * 1e3:.3f} mV at {fall:g} s is below {LATCH_INPUT_MIN * 1e3:g} mV")

        # comp is high when the comparator's inp, bb_p unless swapped, is above its inn
        high = (value > 0) != bool(swap)
        level = 0.9 * vdd if high else 0.1 * vdd
        margin = measure.logic_margin(t, comp, level, high, fall, sample)
        wrong = measure.bit(t, comp, sample, vdd / 2) != high

        edges = measure.crossings(t, comp, vdd / 2, rising=high)
        edges = edges[(edges > fall) & (edges < sample)]
        delay = [float(edges[0] - fall)] if len(edges) else []
        returns = measure.crossings(t, comp, vdd / 2, rising=not high)
        returns = returns[(returns > sample) & (returns < sample + window)]
        hold = [float(returns[0] - sample)] if high and len(returns) else []

        resolved = measure.crossings(t, split, 0.1 * vdd)
        resolved = resolved[(resolved > fall) & (resolved < sample + window)]
        if not len(resolved):
            raise MeasureError(f"the latch nodes never split after the clock edge at {fall:g} s")
        instant = float(resolved[0])
        shift = float(np.interp(instant, t, differential) - np.interp(instant, t, undisturbed))
        decisions.append({"input": value, "high": high, "margin": margin, "wrong": int(wrong),
                          "delay": delay, "hold": hold, "shift": shift})
    if not decisions:
        raise MeasureError("no whole evaluation in a clocked run")
    return decisions


def _clocked_current(plot, idle):
    """Supply current that a clocked run draws above the idle run, over whole clock periods."""
    t = plot["time"]
    threshold = measure.mean(t, plot["v(vdd)"], t[0], t[-1]) / 2
    falls = measure.crossings(t, plot["v(clk_buf)"], threshold, rising=False)
    if len(falls) < 2:
        raise MeasureError("a clocked run needs two falling clock edges to average its supply current")
    start, stop = float(falls[0]), float(falls[-1])
    clocked = measure.mean(t, -plot["i(vsupply)"], start, stop)
    resting = measure.mean(idle["time"], -idle["i(vsupply)"], start, stop)
    return clocked - resting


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

    # estimate over the IF band
    band = raw.last(folder / "noise_core_band.raw")
    for frequency, density in zip(np.real(band["frequency"]), np.abs(band["onoise_spectrum"]) ** 2):
        factor, _ = noise.dsb_estimate(frontend_factor, float(density), gain)
        figures[f"nf_band_{frequency:.0f}hz_db"] = noise.db(factor)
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
        sample = measure.first_crossing(t, tran["v(clk_buf)"], threshold, after=edge, rising=False, name="buffered clock")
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
