"""Model fit"""

import math

import numpy as np
from scipy import optimize

from .measure import MeasureError

SOURCE_OHM = 50.0
ONE_DB = 10 ** (-1 / 20)
_PHASES = 2 * np.pi * (np.arange(4096) + 0.5) / 4096


def limiter_fundamental(u):
    """Fundamental amplitude of tanh(u cos wt), which is u for small u."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    return 2 * np.mean(np.tanh(np.outer(u, np.cos(_PHASES))) * np.cos(_PHASES), axis=1)


def _ratio(u):
    """Fundamental of the limiter over its small-signal value, 1 at u = 0."""
    u = np.atleast_1d(np.asarray(u, dtype=float))
    safe = np.where(u > 1e-6, u, 1.0)
    return np.where(u > 1e-6, limiter_fundamental(safe) / safe, 1.0)


# u at which the limiter's fundamental is 1 dB below u (model/vband_rx.va holds the same constant)
LIMITER_U1DB = optimize.brentq(lambda u: float(_ratio(u)[0]) - ONE_DB, 0.05, 5.0, xtol=1e-12)


def dbm(amplitude, ohm=SOURCE_OHM):
    """Available power in dBm of a source whose EMF/2 has this peak amplitude."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"no power from an amplitude of {amplitude:g} V")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def amplitude(power_dbm, ohm=SOURCE_OHM):
    """Peak EMF/2 of a source of this available power."""
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (power_dbm / 10))


def _checked(inputs, outputs, least=2):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or len(inputs) < least:
        raise MeasureError(f"a compression fit needs at least {least} levels with one output each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("a level or an output is not finite")
    if not (np.all(inputs > 0) and np.all(outputs > 0)):
        raise MeasureError("levels and outputs must be positive")
    if not np.all(np.diff(inputs) > 0):
        raise MeasureError("levels must rise")
    return inputs, outputs


def fit_limiter(inputs, outputs, tolerance_db=0.3, depth_db=3.0):
    """Small-signal gain and limit L of a soft limiter g L tanh(x / L) through measured fundamentals.

    Only the levels up to the first one compressed by depth_db against the
    lowest are fitted, because the 1 dB point lies among them and deeper levels
    follow other mechanisms. Returns gain, limit (inf when the levels show no
    compression) and the input amplitude of its 1 dB compression point.
    """
    inputs, outputs = _checked(inputs, outputs)
    compression = 20 * np.log10((outputs[0] / inputs[0]) / (outputs / inputs))
    deep = np.flatnonzero(compression >= depth_db)
    if len(deep):
        inputs, outputs = _checked(inputs[:deep[0] + 1], outputs[:deep[0] + 1])
    scale = inputs[-1]
    measured = np.log(outputs / inputs)

    # fit log gain and 1/L^2, which stays at 0 for a curve with no compression
    def residual(point):
        log_gain, curvature = point
        return log_gain + np.log(_ratio(inputs * math.sqrt(curvature) / scale)) - measured

    start = [measured[0], 0.1]
    solution = optimize.least_squares(residual, start, bounds=([-np.inf, 0.0], [np.inf, 1e4]))
    log_gain, curvature = solution.x
    error_db = float(np.max(np.abs(residual(solution.x)))) * 20 / math.log(10)
    if error_db > tolerance_db:
        raise MeasureError(f"a soft limiter misses a measured level by {error_db:.2f} dB")
    limit = scale / math.sqrt(curvature) if curvature > 0 else math.inf
    return {"gain": math.exp(log_gain), "limit": limit, "input_1db": LIMITER_U1DB * limit, "error_db": error_db}


def limiter_output(stage, x):
    """Fundamental out of a fitted limiter for an input amplitude x."""
    if math.isinf(stage["limit"]):
        return stage["gain"] * x
    return stage["gain"] * stage["limit"] * float(limiter_fundamental(x / stage["limit"])[0])


def cascade_1db(first, second):
    """Input amplitude at which two limiters in cascade, fundamental into fundamental, compress by 1 dB."""
    if math.isinf(first["limit"]) and math.isinf(second["limit"]):
        raise MeasureError("neither stage compresses over its levels, so the cascade has no 1 dB point")
    small = first["gain"] * second["gain"]

    def compression(log_x):
        x = math.exp(log_x)
        return limiter_output(second, limiter_output(first, x)) / (small * x) - ONE_DB

    limits = [stage["limit"] / stage_gain for stage, stage_gain in ((first, 1.0), (second, first["gain"])) if math.isfinite(stage["limit"])]
    low, high = math.log(min(limits) * 1e-3), math.log(max(limits) * 10)
    return math.exp(optimize.brentq(compression, low, high, xtol=1e-9))


class NoCompression(MeasureError):
    """A power sweep whose gain falls by less than 1 dB at its highest level."""


def p1db_from_sweep(levels_dbm, gains_db):
    """Input 1 dB compression point of a power sweep, from the gain at its lowest level.

    The point is interpolated linearly between the two levels about it. A sweep
    that never compresses by 1 dB gives an error, not its last level.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("a power sweep needs at least 3 levels with one gain each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasureError("a level or a gain of the sweep is not finite")
    if not np.all(np.diff(levels) > 0):
        raise MeasureError("the sweep's levels must rise")
    compression = gains[0] - gains
    past = np.flatnonzero(compression >= 1.0)
    if not len(past):
        raise NoCompression(f"the sweep compresses by only {compression.max():.2f} dB up to {levels[-1]:g} dBm")
    index = int(past[0])
    if index == 0:
        raise MeasureError("the sweep is compressed at its lowest level")
    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def output_network(frequency, impedance, load_ohm=2000.0, load_farad=100e-15):
    """Differential resistance and capacitance of an output, from its impedance with the bench load across it."""
    if not (math.isfinite(frequency) and frequency > 0) or not np.isfinite(impedance) or impedance == 0:
        raise MeasureError(f"no output network from {impedance} ohm at {frequency:g} Hz")
    omega = 2 * math.pi * frequency
    own = 1 / impedance - complex(1 / load_ohm, omega * load_farad)
    if not own.real > 0:
        raise MeasureError(f"the output conductance without the load is {own.real:g} S, not positive")
    return 1 / own.real, max(own.imag / omega, 0.0)


def network_impedance(frequency, ohm, farad, load_ohm=2000.0, load_farad=100e-15):
    """Magnitude of an output's impedance with the bench load across it."""
    omega = 2 * math.pi * frequency
    return 1 / abs(complex(1 / ohm + 1 / load_ohm, omega * (farad + load_farad)))


def dac_line(codes, outputs):
    """Step per code (least squares) and half the change from code 0 to 63 of a DAC's output."""
    table = {}
    for code, value in zip(codes, outputs):
        if not math.isfinite(value):
            raise MeasureError(f"the output at code {code} is not finite")
        table[int(code)] = float(value)
    if 0 not in table or 63 not in table or len(table) < 3:
        raise MeasureError(f"the DAC transfer needs codes 0 and 63 and one more, not {sorted(table)}")
    words = np.array(sorted(table), dtype=float)
    values = np.array([table[int(word)] for word in words])
    step = float(np.polyfit(words, values, 1)[0])
    if not step > 0:
        raise MeasureError(f"the DAC step is {step * 1e3:g} mV, so a higher code does not raise bb_p - bb_n")
    return step, (table[63] - table[0]) / 2, table


def switch_point(decisions):
    """Input at which a comparator changes, from (input, high) decisions.

    Every high decision must lie above every low one. The point is the middle of
    the gap between the highest low and the lowest high.
    """
    lows = [value for value, high in decisions if not high]
    highs = [value for value, high in decisions if high]
    if not lows or not highs:
        raise MeasureError("the comparator's decisions do not take both values")
    if max(lows) >= min(highs):
        raise MeasureError(f"a low decision at {max(lows) * 1e3:.3f} mV lies above a high one at {min(highs) * 1e3:.3f} mV")
    return (max(lows) + min(highs)) / 2, min(highs) - max(lows)
