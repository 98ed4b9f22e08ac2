"""Bias generator loop gain bench"""

import math
import os
import re
import subprocess
from pathlib import Path

from . import loop, raw
from .measure import MeasureError

CELL = "bias_gen"
LOOPS = {"ptat": "ptat_gate", "vbe": "vbe_gate"}
DEVICES = ("sg13_lv_pmos", "sg13_lv_nmos", "npn13g2")
DECK = "benches/stability.sp"
BOLTZMANN_OVER_Q = 8.617333262e-5


class SimulationError(Exception):
    """An ngspice run that failed or left no results."""


def split_gate_lines(netlist, cell=CELL, loops=LOOPS):
    """Copy of a netlist with each gate line of the cell split at the drains that drive it.

    Every drain or collector on a gate line moves to NAME_return, and a 0 V
    source (vbreak_NAME, return side positive) joins it back to the gate line,
    with a current source (ibreak_NAME) into the gate line beside it. Both
    carry no DC, so the operating point is kept. Returns the text and the
    moved devices of each loop.
    """
    lines = _joined(netlist)
    start = _find(lines, rf"\.subckt\s+{re.escape(cell)}\s", f".subckt {cell}")
    end = _find(lines, r"\.ends\b", f".ends of {cell}", start + 1)
    moved = {name: [] for name in loops}

    # move every drain and collector off the gate lines
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((position for position, word in enumerate(words[1:], 1) if word.lower() in DEVICES), None)
        if model != 5:
            continue
        for name, gate in loops.items():
            if words[1] == gate:
                words[1] = f"{gate.removesuffix('_gate')}_return"
                moved[name].append(words[0])
                lines[index] = " ".join(words)

    if "vss" not in lines[start].split()[2:]:
        raise MeasureError(f"{cell} has no vss port")

    # join each return side back through the break elements
    breaks = []
    for name, gate in loops.items():
        if not moved[name]:
            raise MeasureError(f"no drain or collector of {cell} sits on {gate}")
        ret = f"{gate.removesuffix('_gate')}_return"
        breaks += [f"vbreak_{name} {ret} {gate} dc 0 ac 0", f"ibreak_{name} vss {gate} dc 0 ac 0"]
    lines[end:end] = breaks
    return "\n".join(lines) + "\n", moved


def expand(path, root, seen=()):
    """Deck text with every .include inlined, $ROOT being the project folder."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    text = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            text.append(line)
            continue
        target = Path(match.group(1).replace("$ROOT", str(root)))
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise SimulationError(f"{path}: cannot include {target}")
        text.append(f"* {line.strip()}")
        text.append(expand(target, root, seen + (path,)))
    return "\n".join(text)


def write_deck(folder, root, header, netlist):
    """Write the split netlist and the bench deck into the run folder."""
    folder = Path(folder)
    split, moved = split_gate_lines(Path(netlist).read_text())
    (folder / "cells_split.spice").write_text(split)
    for name, devices in moved.items():
        print(f"stability: {LOOPS[name]} split at the drains of {', '.join(devices)}")

    title, _, body = expand(Path(root) / DECK, root).partition("\n")
    for stale in ("stability.raw", "stability_op.raw"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "stability.sp"
    deck.write_text(f"{title}\n.include {header}\n.include cells_split.spice\n{body}\n")
    return deck


def simulate(deck, label="stability"):
    """Run ngspice on a deck in its own folder, and fail on any error it reports."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    print(f"{label}: ngspice {deck.name}")
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from None
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + log.name}")
    child = os.times()
    print(f"{label}: ngspice done, {child.children_user + child.children_system:.1f} s of CPU")
    return log


def loop_figures(plots, name):
    """Loop gain and margins of one broken loop, from the plots of its two injections."""
    gate = _vector(plots, f"{name}_gate_v")
    current = _vector(plots, f"{name}_break_i")
    if len(gate[0]) != len(current[0]) or any(abs(a - b) > 1e-9 * abs(a) for a, b in zip(gate[0], current[0])):
        raise MeasureError(f"the two injections of {name} were swept over different frequencies")
    gain = loop.tian_gain(gate[1], current[1])
    result = loop.margins(gate[0].real, gain)
    return {
        f"{name}_phase_margin_deg": result["phase_margin_deg"],
        f"{name}_unity_mhz": result["unity_hz"] / 1e6,
        f"{name}_loop_gain": result["low_gain"],
        f"{name}_loop_gain_db": result["low_gain_db"],
        f"{name}_crossings": result["crossings"],
    }


def operating_point(plot, celsius):
    """Check that both loops sit at their normal operating point, not at zero current.

    The PTAT emitter sits at VT ln 8 whatever R1 is, and the Vbe/R resistor
    carries one Vbe. Either near zero means a loop has not started.
    """
    vdd = _scalar(plot, "vdd_v")

    # read the loop nodes
    figures = {
        "ptat_emitter_mv": 1e3 * _scalar(plot, "ptat_emit_v"),
        "vbe_resistor_mv": 1e3 * _scalar(plot, "vbe_res_v"),
        "ptat_gate_v": _scalar(plot, "ptat_gate_v"),
        "vbe_gate_v": _scalar(plot, "vbe_gate_v"),
        "ptat_sense_drop_mv": 1e3 * (vdd - _scalar(plot, "ptat_sense_v")),
        "vbe_sense_drop_mv": 1e3 * (vdd - _scalar(plot, "vbe_sense_v")),
    }

    # refuse a loop that has not started
    thermal = BOLTZMANN_OVER_Q * (celsius + 273.15)
    figures["ptat_emitter_ratio"] = figures["ptat_emitter_mv"] / (1e3 * thermal * math.log(8))
    if not 0.8 <= figures["ptat_emitter_ratio"] <= 1.2:
        raise MeasureError(f"PTAT emitter at {figures['ptat_emitter_mv']:.1f} mV, not near VT ln 8: the loop is not at its operating point")
    if not 400 <= figures["vbe_resistor_mv"] <= 1000:
        raise MeasureError(f"Vbe/R resistor at {figures['vbe_resistor_mv']:.0f} mV, not one Vbe: the loop is not at its operating point")
    return figures


def figures(folder, celsius):
    """Every figure of a finished run."""
    folder = Path(folder)
    result = operating_point(raw.last(folder / "stability_op.raw"), celsius)
    plots = raw.read(folder / "stability.raw")
    for name in LOOPS:
        result.update(loop_figures(plots, name))
    result["phase_margin_deg"] = min(result[f"{name}_phase_margin_deg"] for name in LOOPS)
    return result


def run(root, folder, header, netlist, celsius):
    deck = write_deck(folder, root, header, netlist)
    simulate(deck)
    return figures(folder, celsius)


def _vector(plots, name):
    found = [plot for plot in plots if name in plot]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} plots hold {name}, not one")
    return found[0]["frequency"], found[0][name]


def _scalar(plot, name):
    values = plot[name]
    if len(values) != 1:
        raise MeasureError(f"{name} has {len(values)} points, not one")
    return float(values[0].real)


def _joined(netlist):
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _find(lines, pattern, what, start=0):
    for index in range(start, len(lines)):
        if re.match(pattern, lines[index].strip(), re.IGNORECASE):
            return index
    raise MeasureError(f"the netlist has no {what}")
