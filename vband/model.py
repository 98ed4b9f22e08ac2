"""Model bench: block runs, fit, compiled model and the whole channel"""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, measure, raw
from .measure import MeasureError
from .stability import SimulationError, expand, simulate

DECKS = "benches/model"
SOURCE = "model/vband_rx.va"
IF_HZ = 100e6
RF_HZ = 61e9
LO_HZ = 60.9e9
# the switching bench's IF, with 244 LO and 245 RF periods in one IF period
SWITCHING_IF_HZ = LO_HZ / 244
SWITCHING_RF_HZ = LO_HZ * 245 / 244
SETTLE = 1e-9
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
# parameters of model/vband_rx.va, from the figures of the same name
MODEL_PARAMETERS = ["gain_db", "p1db_dbm", "compression_leak", "input_ohm", "output_ohm", "output_farad", "load_drop_v",
                    "offset_mv", "dac_step_mv", "comparator_offset_mv", "comparator_gain"]


def write_deck(folder, root, name, header, netlist=None, tail=""):
    """Write a bench deck into the run folder, with the corner's header and the cells included."""
    title, _, body = expand(Path(root) / DECKS / name, root).partition("\n")
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    deck = Path(folder) / name
    deck.write_text("\n".join([title] + includes + [body, tail]) + "\n")
    return deck


def frontend(folder):
    """Input resistance, small-signal transconductance and compression of the front end into the quad emitters."""
    folder = Path(folder)
    ac = raw.last(folder / "frontend_ac.raw")
    source, node = complex(ac["source_v"][0]), complex(ac["input_v"][0])
    impedance = fit.SOURCE_OHM * node / (source - node)
    reflection = (impedance - fit.SOURCE_OHM) / (impedance + fit.SOURCE_OHM)

    inputs, currents = [], []
    for plot in raw.read(folder / "frontend.raw"):
        t = plot["time"]
        stop = float(t[-1])
        start = stop - 30 / RF_HZ
        emf, = measure.tones(t, plot["v(rf_emf)"], [RF_HZ], start, stop)
        current, = measure.tones(t, (plot["i(vsense_ep)"] - plot["i(vsense_en)"]) / 2, [RF_HZ], start, stop)
        inputs.append(emf / 2)
        currents.append(current)
    stage = fit.fit_limiter(inputs, currents)
    figures = {
        "input_ohm": impedance.real,
        "s11_61ghz_db": 20 * math.log10(abs(reflection)),
        "frontend_ms": stage["gain"] * 1e3,
        "frontend_ac_ms": abs(complex(ac["emitter_i"][0])) / 0.5 * 1e3,
        "frontend_p1db_dbm": fit.dbm(stage["input_1db"]) if math.isfinite(stage["input_1db"]) else math.inf,
        "frontend_leak": stage["leak"],
        "frontend_fit_error_db": stage["error_db"],
    }
    return stage, figures


def switching(folder):
    """Output network and conversion of the switching core, from the emitter current to bb_p - bb_n."""
    folder = Path(folder)
    ac = raw.last(folder / "switching_ac.raw")
    frequencies = ac["frequency"].real
    index = int(np.argmin(np.abs(frequencies - SWITCHING_IF_HZ)))
    if abs(frequencies[index] - SWITCHING_IF_HZ) > 1e-3 * SWITCHING_IF_HZ:
        raise MeasureError(f"switching_ac.raw has no point at {SWITCHING_IF_HZ:g} Hz")
    ohm, farad = fit.output_network(float(frequencies[index]), complex(ac["output_v"][index]))
    impedance = fit.network_impedance(SWITCHING_IF_HZ, ohm, farad)

    plot = raw.last(folder / "switching.raw")
    t = plot["time"]
    period = 1 / SWITCHING_IF_HZ
    differential = plot["v(bbp)"] - plot["v(bbn)"]
    emitter = (plot["i(vsense_ep)"] - plot["i(vsense_en)"]) / 2
    currents, outputs = [], []
    for start in (SETTLE, float(t[-1]) - period):
        output, = measure.tones(t, differential, [SWITCHING_IF_HZ], start, start + period, step=1e-12)
        current, = measure.tones(t, emitter, [SWITCHING_RF_HZ], start, start + period)
        currents.append(current)
        outputs.append(output / impedance)
    # two levels fit the gain and the third-order term, and leave no level to check a leak
    stage = fit.fit_limiter(currents, outputs, leak=False)
    figures = {
        "output_ohm": ohm,
        "output_farad": farad,
        "switching_gain": stage["gain"],
        "switching_1db_ma": stage["input_1db"] * 1e3,
        "switching_levels_ma": max(currents) * 1e3,
    }
    return stage, figures


def dac(folder):
    """DAC step and span, and the load drop at code 32."""
    codes, outputs, drops = [], [], {}
    for plot in raw.read(Path(folder) / "dac.raw"):
        vdd = float(plot["v(vdd)"][0])
        code = measure.word(np.zeros(1), [plot[name] for name in CODE_BITS], 0.0, vdd / 2)
        bb_p, bb_n = float(plot["v(bb_p)"][0]), float(plot["v(bb_n)"][0])
        codes.append(code)
        outputs.append(bb_p - bb_n)
        drops[code] = vdd - (bb_p + bb_n) / 2
    step, span, _ = fit.dac_line(codes, outputs)
    if 32 not in drops:
        raise MeasureError(f"dac.raw has no operating point at code 32, only {sorted(drops)}")
    return {"dac_step_mv": step * 1e3, "dac_span_mv": span * 1e3, "load_drop_v": drops[32]}


def comparator(folder):
    """Offset from the bisection's decisions, preamplifier gain and input-referred noise."""
    folder = Path(folder)
    decisions = []
    for plot in raw.read(folder / "comparator.raw"):
        vdd = float(plot["v(vdd)"][0])
        decisions.append((float(plot["v(vdiff)"][-1]), bool(plot["v(comp_out)"][-1] > vdd / 2)))
    offset, resolution = fit.switch_point(decisions)
    gain = abs(complex(raw.last(folder / "comparator_ac.raw")["preamp_gain"][0]))
    noise = float(np.real(raw.last(folder / "comparator_noise.raw")["preamp_noise_v"][0]))
    if not (gain > 0 and math.isfinite(gain) and noise > 0 and math.isfinite(noise)):
        raise MeasureError(f"no preamplifier gain ({gain:g}) or noise ({noise:g} V)")
    return {
        "comparator_offset_mv": offset * 1e3,
        "comparator_resolution_mv": resolution * 1e3,
        "comparator_gain": gain,
        "comparator_noise_mv": noise / gain * 1e3,
    }


def channel(folder):
    """Gain and offset of the whole channel on transistors, over the last IF period."""
    plot = raw.last(Path(folder) / "channel.raw")
    t = plot["time"]
    stop = float(t[-1])
    start = stop - 1 / IF_HZ
    if start < SETTLE:
        raise MeasureError(f"channel.raw ends at {stop:g} s, too soon for one IF period after {SETTLE:g} s")
    differential = plot["v(bb_p)"] - plot["v(bb_n)"]
    output, = measure.tones(t, differential, [IF_HZ], start, stop, step=1e-12)
    tone, _ = measure.tones(t, plot["v(rf_emf)"], [RF_HZ, LO_HZ], start, stop)
    return {
        "gain_db_transistors": measure.gain_db(output, tone / 2),
        "offset_mv": measure.mean(t, differential, start, stop) * 1e3,
    }


def sweep(folder):
    """Gain of the model at each level of its sweep, as (dBm, dB) pairs."""
    levels, gains = [], []
    for plot in raw.read(Path(folder) / "sweep.raw"):
        t = plot["time"]
        stop = float(t[-1])
        start = stop - 1 / IF_HZ
        output, = measure.tones(t, plot["v(bb_p)"] - plot["v(bb_n)"], [IF_HZ], start, stop, step=1e-12)
        tone, = measure.tones(t, plot["v(rf_emf)"], [RF_HZ], start, stop)
        levels.append(fit.dbm(tone / 2))
        gains.append(measure.gain_db(output, tone / 2))
    return levels, gains


def compile_model(root, folder):
    """Compile the Verilog-A model into the run folder."""
    target = Path(folder) / "vband_rx.osdi"
    target.unlink(missing_ok=True)
    print(f"model: openvaf {SOURCE}")
    try:
        done = subprocess.run(["openvaf", str(Path(root) / SOURCE), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run openvaf: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE} (exit {done.returncode}): {(done.stderr or done.stdout)[-500:]}")
    return target


def run(root, folder, header, netlist):
    """Every run of the bench at one corner, the fit and the comparison."""
    folder = Path(folder)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    # block runs on transistors
    for name in ("frontend.sp", "switching.sp", "dac.sp", "comparator.sp"):
        simulate(write_deck(folder, root, name, header, netlist), "model")
    front, figures = frontend(folder)
    core, core_figures = switching(folder)
    figures.update(core_figures)
    figures.update(dac(folder))
    figures.update(comparator(folder))

    # fit the conversion gain at 100 MHz, and one compression law to the cascade
    impedance = fit.network_impedance(IF_HZ, figures["output_ohm"], figures["output_farad"])
    figures["gain_db_fit"] = 20 * math.log10(front["gain"] * core["gain"] * impedance)
    law = fit.reduce_cascade(front, core)
    figures["p1db_dbm_fit"] = fit.dbm(law["input_1db"])
    figures["compression_leak"] = law["leak"]
    figures["compression_fit_error_db"] = law["error_db"]
    print(f"model: fitted {figures['gain_db_fit']:.2f} dB, {figures['p1db_dbm_fit']:.2f} dBm and a leak of {law['leak']:.3f}")

    # whole channel on transistors
    simulate(write_deck(folder, root, "channel.sp", header, netlist), "model")
    figures.update(channel(folder))

    # compiled model, swept in power
    compile_model(root, folder)
    values = dict(figures, gain_db=figures["gain_db_fit"], p1db_dbm=figures["p1db_dbm_fit"])
    card = ".model channel vband_rx " + " ".join(f"{name}={values[name]:.6g}" for name in MODEL_PARAMETERS)
    simulate(write_deck(folder, root, "sweep.sp", header, tail=card), "model")
    levels, gains = sweep(folder)
    figures["gain_db_model"] = gains[0]
    figures["p1db_dbm"] = fit.p1db_from_sweep(levels, gains)
    figures["gain_error_db"] = abs(figures["gain_db_model"] - figures["gain_db_transistors"])

    write_params(folder / "params.json", values, figures)
    return figures


def write_params(path, values, figures):
    """The model's parameters at this corner, with the figures of the model itself."""
    params = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "made_by": "signoff sim, bench model"}
    params.update({name: values[name] for name in MODEL_PARAMETERS})
    params.update({
        "gain_db": figures["gain_db_model"],
        "gain_db_fit": figures["gain_db_fit"],
        "gain_db_transistors": figures["gain_db_transistors"],
        "p1db_dbm": figures["p1db_dbm"],
        "p1db_dbm_fit": figures["p1db_dbm_fit"],
        "dac_span_mv": figures["dac_span_mv"],
        "comparator_noise_mv": figures["comparator_noise_mv"],
    })
    Path(path).write_text(json.dumps(params, indent=2) + "\n")


def publish(source, target, corner, made_by):
    """Copy a run's parameters to model/params, naming the command that made them."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"{source}: no parameters, so the model bench did not finish")
    params = json.loads(source.read_text())
    if params.get("corner") != corner:
        raise MeasureError(f"{source} holds corner {params.get('corner')!r}, not {corner!r}")
    missing = [key for key in ("gain_db", "p1db_dbm", "offset_mv", "dac_step_mv", "dac_span_mv", "comparator_offset_mv",
                               "comparator_gain", "comparator_noise_mv") if not isinstance(params.get(key), (int, float))]
    if missing:
        raise MeasureError(f"{source} has no number for {', '.join(missing)}")
    params["made_by"] = made_by
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps(params, indent=2) + "\n")
    print(f"model: wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.model", description="Copy a model bench's parameters to model/params.")
    parser.add_argument("source", help="params.json of a model bench run")
    parser.add_argument("target", help="model/params/CORNER.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--made-by", required=True)
    args = parser.parse_args(argv)
    try:
        publish(args.source, args.target, args.corner, args.made_by)
    except (MeasureError, ValueError) as error:
        print(f"vband.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
