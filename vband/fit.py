"""Model fit"""

import math

import numpy as np
from scipy import optimize

from .measure import MeasureError

SOURCE_OHM = 50.0
ONE_DB = 10 ** (-1 / 20)
_PHASES = 2 * np.pi * (np.arange(4096) + 0.5) / 4096

# The compression law of every stage and of the model (model/vband_rx.va):
#   y = x - a3 x^3              for |x| <= L, where its slope 1 - 3 a3 x^2 has fallen to the leak r,
#   y = +-(L - a3 L^3) + r (x -+ L)   beyond, a straight line of slope r.
# Its fundamental at an amplitude X <= L is X - 3/4 a3 X^3, which is 1 dB down at
# X^2 = 4 (1 - 10^(-1/20)) / (3 a3) whatever the leak, as long as that X lies
# within L. That holds for a leak up to 1 - 4 (1 - 10^(-1/20)) = 0.5650038, and
# the fit and the model's parameter range stop at LEAK_MAX, just below it.
LEAK_MAX = 0.565


def law_limit(cubic, leak):
    """Amplitude L at which the slope of x - cubic x^3 has fallen to the leak."""
    return math.sqrt((1 - leak) / (3 * cubic)) if cubic > 0 else math.inf


def compression_law(x, cubic, leak=0.0):
    """Third-order compression x - cubic x^3, then a straight line of slope leak past its limit."""
    x = np.asarray(x, dtype=float)
    limit = law_limit(cubic, leak)
    clipped = np.clip(x, -limit, limit)
    return clipped - cubic * clipped ** 3 + leak * (x - clipped)


def law_fundamental(amplitudes, cubic, leak=0.0):
    """Fundamental amplitude of the law driven by X cos wt, which is X for small X."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    waves = compression_law(np.outer(amplitudes, np.cos(_PHASES)), cubic, leak)
    return 2 * np.mean(waves * np.cos(_PHASES), axis=1)


def law_input_1db(cubic):
    """Input amplitude of the law's 1 dB compression point, from its third-order term alone."""
    return math.sqrt(4 * (1 - ONE_DB) / (3 * cubic)) if cubic > 0 else math.inf


def law_cubic(input_1db):
    """Third-order term a3 of the law whose 1 dB compression point lies at this input amplitude."""
    return 4 * (1 - ONE_DB) / (3 * input_1db ** 2)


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


def fit_limiter(inputs, outputs, tolerance_db=0.3, depth_db=3.0, leak=True):
    """Small-signal gain, third-order term and leak of the compression law through measured fundamentals.

    Only the levels up to the first one compressed by depth_db against the
    lowest are fitted, because the 1 dB point lies among them and deeper levels
    follow other mechanisms. The leak is fitted when leak is true and at least
    four levels remain, so that one level is left to check three constants;
    otherwise it is 0. Returns gain, cubic and leak of g y(x), the limit L and the
    input amplitude of the 1 dB compression point (both inf when the levels
    show no compression).
    """
    inputs, outputs = _checked(inputs, outputs)
    compression = 20 * np.log10((outputs[0] / inputs[0]) / (outputs / inputs))
    deep = np.flatnonzero(compression >= depth_db)
    if len(deep):
        inputs, outputs = _checked(inputs[:deep[0] + 1], outputs[:deep[0] + 1])
    scale = inputs[-1]
    measured = np.log(outputs / inputs)
    levels = inputs / scale
    with_leak = leak and len(inputs) >= 4

    # fit log gain, a3 in units of the highest level, which stays at 0 for a curve with no compression, and the leak
    def residual(point):
        log_gain, curvature, slope = point if with_leak else (*point, 0.0)
        return log_gain + np.log(law_fundamental(levels, curvature, slope) / levels) - measured

    solution = None
    for start_leak in ((0.05, 0.3) if with_leak else (None,)):
        start = [measured[0], 0.1] + ([start_leak] if with_leak else [])
        low = [-np.inf, 0.0] + ([0.0] if with_leak else [])
        high = [np.inf, 1e4] + ([LEAK_MAX] if with_leak else [])
        trial = optimize.least_squares(residual, start, bounds=(low, high))
        if solution is None or trial.cost < solution.cost:
            solution = trial
    log_gain, curvature, slope = solution.x if with_leak else (*solution.x, 0.0)
    error_db = float(np.max(np.abs(residual(solution.x)))) * 20 / math.log(10)
    if error_db > tolerance_db:
        raise MeasureError(f"the compression law misses a measured level by {error_db:.2f} dB")
    # a leak at its lower bound reads as none
    cubic, slope = curvature / scale ** 2, float(slope) if slope > 1e-9 else 0.0
    return {"gain": math.exp(log_gain), "cubic": cubic, "leak": slope, "limit": law_limit(cubic, slope),
            "input_1db": law_input_1db(cubic), "error_db": error_db}


def limiter_output(stage, x):
    """Fundamental out of a fitted stage for an input amplitude x."""
    return stage["gain"] * float(law_fundamental(x, stage["cubic"], stage["leak"])[0])


def cascade_1db(first, second):
    """Input amplitude at which two stages in cascade, fundamental into fundamental, compress by 1 dB."""
    if math.isinf(first["input_1db"]) and math.isinf(second["input_1db"]):
        raise MeasureError("neither stage compresses over its levels, so the cascade has no 1 dB point")
    small = first["gain"] * second["gain"]

    def compression(log_x):
        x = math.exp(log_x)
        return limiter_output(second, limiter_output(first, x)) / (small * x) - ONE_DB

    # each stage compresses by 1 dB or more at ten times its own 1 dB point referred to the input
    points = [stage["input_1db"] / stage_gain for stage, stage_gain in ((first, 1.0), (second, first["gain"]))
              if math.isfinite(stage["input_1db"])]
    low, high = math.log(min(points) * 1e-3), math.log(max(points) * 10)
    return math.exp(optimize.brentq(compression, low, high, xtol=1e-9))


def reduce_cascade(first, second, tolerance_db=0.3, depth_db=3.0, step_db=1.0):
    """One law for two stages in cascade: their gain, the third-order term of their 1 dB point, and a fitted leak.

    The leak is fitted to the cascade's fundamentals in step_db steps from 30 dB
    below its 1 dB point up to the first step compressed by depth_db, and the one
    law must follow them within tolerance_db as each stage follows its measured
    levels.
    """
    point = cascade_1db(first, second)
    gain = first["gain"] * second["gain"]
    cubic = law_cubic(point)
    inputs = point * 10 ** (np.arange(-30.0, 20.0, step_db) / 20)
    outputs = np.array([limiter_output(second, limiter_output(first, x)) for x in inputs])
    compression = 20 * np.log10(gain * inputs / outputs)
    last = int(np.flatnonzero(compression >= depth_db)[0])
    inputs, measured = inputs[:last + 1], np.log(outputs[:last + 1] / (gain * inputs[:last + 1]))

    def residual(trial):
        return np.log(law_fundamental(inputs, cubic, trial[0]) / inputs) - measured

    solution = optimize.least_squares(residual, [0.1], bounds=([0.0], [LEAK_MAX]))
    error_db = float(np.max(np.abs(residual(solution.x)))) * 20 / math.log(10)
    if error_db > tolerance_db:
        raise MeasureError(f"one compression law misses the cascade of the two stages by {error_db:.2f} dB")
    leak = float(solution.x[0])
    return {"gain": gain, "cubic": cubic, "leak": leak, "limit": law_limit(cubic, leak), "input_1db": point, "error_db": error_db}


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
