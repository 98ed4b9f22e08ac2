"""Waveform measurements"""

import math

import numpy as np


class MeasureError(Exception):
    """A figure that the waveforms cannot give."""


def _span(t, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")


def mean(t, v, start, stop):
    """Time average of v over [start, stop], for unevenly spaced points."""
    _span(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def tones(t, v, frequencies, start, stop, step=None):
    """Peak amplitudes of sinusoids at the given frequencies, fitted together with a DC term over [start, stop].

    The window must hold a whole number of periods of every frequency, so that
    the fitted tones are orthogonal and a neighbouring tone cannot leak in.
    """
    _span(t, start, stop)
    length = stop - start
    for frequency in frequencies:
        periods = frequency * length
        if abs(periods - round(periods)) > 1e-3 * max(1.0, periods) or round(periods) < 1:
            raise MeasureError(f"window of {length:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    step = step or 1.0 / (40 * max(frequencies))
    count = int(math.ceil(length / step))
    grid = start + (np.arange(count) + 0.5) * length / count
    samples = np.interp(grid, t, v)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (grid - start)
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(math.hypot(solution[1 + 2 * index], solution[2 + 2 * index])) for index in range(len(frequencies))]


def gain_db(output, source):
    """Voltage gain in dB of a peak output over a peak source level."""
    if not (math.isfinite(output) and math.isfinite(source)) or output <= 0 or source <= 0:
        raise MeasureError(f"no gain from output {output:g} and source {source:g}")
    return 20 * math.log10(output / source)


def crossings(t, v, threshold, rising=True):
    """Times at which v crosses the threshold upwards (or downwards), linearly interpolated."""
    above = v > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, v, threshold, after=0.0, rising=True, name="signal"):
    found = crossings(t, v, threshold, rising)
    found = found[found > after]
    if not len(found):
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {edge} through {threshold:g} V after {after:g} s")
    return float(found[0])


def count_edges(t, v, threshold, start, stop):
    """Rising edges in (start, stop]."""
    edges = crossings(t, v, threshold)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def bit(t, v, at, threshold):
    return bool(np.interp(at, t, v) > threshold)


def word(t, bits, at, threshold):
    """An unsigned number from logic waveforms, most significant bit first."""
    value = 0
    for wave in bits:
        value = 2 * value + bit(t, wave, at, threshold)
    return value


def worst(values, largest=True):
    """The largest (or smallest) of named values, as (name, value)."""
    pairs = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not pairs:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for _, value in pairs):
        raise MeasureError("a value is not finite")
    return max(pairs, key=lambda pair: pair[1]) if largest else min(pairs, key=lambda pair: pair[1])


def settle_time(t, i, design, tolerance=0.05):
    """Last time at which a current is outside tolerance of its final value or below half its design value.

    A current that never comes within tolerance, or ends below half its design
    value, gives the end of the run.
    """
    if design <= 0:
        raise MeasureError(f"design current {design:g} A must be positive")
    final = float(i[-1])
    good = (np.abs(i - final) <= tolerance * abs(final)) & (i >= 0.5 * design)
    if not good[-1]:
        return float(t[-1])
    bad = np.flatnonzero(~good)
    return float(t[0]) if not len(bad) else float(t[min(bad[-1] + 1, len(t) - 1)])


def logic_margin(t, v, level, high, start, sample):
    """Time from the moment v last reached its settled level to the sampling instant.

    The settled level is v >= level for a high and v <= level for a low. A
    value already settled at start counts from start. A value that is not
    settled at the sampling instant gives a negative margin: minus the time
    until it settles, or minus the whole window (sample - start) when it does
    not settle within that time after the instant or before the run ends.
    """
    if not sample > start:
        raise MeasureError(f"sampling instant {sample:g} s is not after the start {start:g} s")
    _span(t, start, sample)
    window = sample - start
    stop = max(min(sample + window, float(t[-1])), sample)
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    good = values >= level if high else values <= level
    at_sample = float(np.interp(sample, t, v))
    if (at_sample >= level) if high else (at_sample <= level):
        before = np.flatnonzero(~good & (times <= sample))
        return sample - (start if not len(before) else _entry(times, values, level, before[-1]))
    after = np.flatnonzero(good & (times > sample))
    if not len(after):
        return -window
    return sample - _entry(times, values, level, after[0] - 1)


def _entry(times, values, level, index):
    """Crossing of level between points index and index + 1."""
    step = values[index + 1] - values[index]
    fraction = 0.0 if step == 0 else (level - values[index]) / step
    return float(times[index] + min(max(fraction, 0.0), 1.0) * (times[index + 1] - times[index]))
