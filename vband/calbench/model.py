"""Comparator model and reference search"""

import json
import math
from pathlib import Path

import numpy as np

MIDSCALE = 32
BOTTOM_CODE = 1
TOP_CODE = 63
TEXT_KEYS = ("corner", "made_by")
NUMBER_KEYS = ("gain_db", "p1db_dbm", "offset_mv", "dac_step_mv", "dac_span_mv",
               "comparator_offset_mv", "comparator_gain", "comparator_noise_mv")
POSITIVE_KEYS = ("dac_step_mv", "dac_span_mv", "comparator_gain")

# One pass decides bits 5 to 1, each after a wait, and ends on the odd code
# between its last two candidates
LAST_BIT = 1
PASS_STEPS = (("bit", 5), ("wait", None), ("bit", 4), ("wait", None), ("bit", 3), ("wait", None),
              ("bit", 2), ("wait", None), ("bit", LAST_BIT))
SEARCH_STEPS = PASS_STEPS + (("wait", None),) + PASS_STEPS
CLOCKS_TO_DONE = len(SEARCH_STEPS) + 1


class ParamsError(Exception):
    pass


def load_params(path):
    """The fitted model parameters at one corner, checked key by key."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    if not isinstance(params, dict):
        raise ParamsError(f"{path} holds no JSON object")

    for key in TEXT_KEYS:
        if not isinstance(params.get(key), str) or not params[key].strip():
            raise ParamsError(f"{path}: {key} is missing or not a name")
    for key in NUMBER_KEYS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{path}: {key} is missing or not a finite number")
    for key in POSITIVE_KEYS:
        if params[key] <= 0:
            raise ParamsError(f"{path}: {key} must be positive, not {params[key]}")
    if params["comparator_noise_mv"] < 0:
        raise ParamsError(f"{path}: comparator_noise_mv must not be negative")
    return params


def tolerance_mv(params):
    """Residual allowed after calibration: one LSB plus four sigma of comparator noise."""
    return params["dac_step_mv"] + 4 * params["comparator_noise_mv"]


def residual_mv(params, offset_mv, code):
    return offset_mv + params["dac_step_mv"] * (code - MIDSCALE)


def full_range_mv(params):
    """Largest offset of either sign at which both passes still reach the comparator's threshold."""
    reach = min(params["dac_span_mv"], (TOP_CODE - MIDSCALE) * params["dac_step_mv"])
    return reach - abs(params["comparator_offset_mv"]) - 2 * tolerance_mv(params)


def physics_error(params, offset_mv, code):
    """Why a calibrated code does not null the offset, or None if it does."""
    tolerance = tolerance_mv(params)
    threshold = abs(params["comparator_offset_mv"])
    lowest = residual_mv(params, offset_mv, BOTTOM_CODE)
    highest = residual_mv(params, offset_mv, TOP_CODE)
    if lowest > tolerance:
        expected = BOTTOM_CODE
    elif highest < -tolerance:
        expected = TOP_CODE
    else:
        # Near the ends of the span one pass saturates short of its threshold, and the mean
        # can then miss by up to the comparator offset.
        allowed = tolerance
        if lowest + tolerance > -threshold or highest - tolerance < threshold:
            allowed += threshold
        left = residual_mv(params, offset_mv, code)
        if abs(left) <= allowed:
            return None
        return f"offset {offset_mv:.2f} mV at code {code} leaves {left:.2f} mV, more than {allowed:.2f} mV"
    if code == expected:
        return None
    return f"offset {offset_mv:.2f} mV is beyond the DAC's reach, so the code must saturate at {expected}, not {code}"


class Comparator:
    """Decisions of the fitted comparator on bb_p - bb_n of the linear DAC."""

    def __init__(self, params, offset_mv, seed):
        self.step_mv = params["dac_step_mv"]
        self.threshold_mv = params["comparator_offset_mv"]
        self.gain = params["comparator_gain"]
        self.noise_mv = params["comparator_noise_mv"]
        self.offset_mv = offset_mv
        self.generator = np.random.default_rng(seed)

    def decide(self, code, swap):
        difference = self.offset_mv + self.step_mv * (code - MIDSCALE)
        if swap:
            difference = -difference
        noise = self.generator.normal(0.0, self.noise_mv)
        return bool(self.gain * (difference - self.threshold_mv + noise) > 0)


class ForcedComparator:
    """Decisions that lead pass A to one code and pass B to another."""

    def __init__(self, pass_a, pass_b):
        self.pass_a = pass_a
        self.pass_b = pass_b

    def decide(self, code, swap):
        # pass A keeps a trial bit on a low comp, pass B on a high one
        if swap:
            return code <= self.pass_b
        return code > self.pass_a


class ConstantComparator:
    def __init__(self, level):
        self.level = bool(level)

    def decide(self, code, swap):
        return self.level


def reference_search(comparator):
    """Code, swap and cal_done after each clock of a search, from the clock that loads code 32.

    The comparator is asked once a clock, waits included, in the order the bench asks it.
    """
    code, swap, done = MIDSCALE, 0, 0
    pass_results = []
    trajectory = [(code, swap, done)]
    for kind, bit in SEARCH_STEPS:
        comp = comparator.decide(code, swap)
        if kind == "bit":
            keep = comp if swap else not comp
            if not keep:
                code &= ~(1 << bit)
            code |= 1 << (bit - 1)
            if bit == LAST_BIT:
                pass_results.append(code)
                if swap:
                    code = (pass_results[0] + pass_results[1] + 1) >> 1
                    swap, done = 0, 1
                else:
                    code, swap = MIDSCALE, 1
        trajectory.append((code, swap, done))
    return trajectory, tuple(pass_results)
