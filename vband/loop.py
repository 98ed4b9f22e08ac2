"""Loop gain and margins"""

import math

import numpy as np

from .measure import MeasureError


def tian_gain(gate_voltage, break_current):
    """Loop gain T from Tian's two injections at one break, as a complex array.

    The break is a 0 V source whose positive node is the return side of the
    loop and whose negative node is the gate side, with a current source that
    injects into the gate side. gate_voltage is v(gate side) with 1 V AC on the
    source, and break_current is the source's current (positive node to
    negative node) with 1 A AC injected. T is positive for negative feedback.
    """
    gate_voltage = _complex(gate_voltage, "gate voltage")
    break_current = _complex(break_current, "break current")
    if gate_voltage.shape != break_current.shape:
        raise MeasureError(f"the two injections have {gate_voltage.size} and {break_current.size} points")
    denominator = 1 + break_current - gate_voltage
    if np.any(np.abs(denominator) < 1e-12):
        raise MeasureError("the injections give no loop gain (1 + i - v is zero)")
    return 1 / denominator - 1


def margins(frequency, gain):
    """Low-frequency gain, unity-gain frequency and phase margin of a loop gain.

    Every unity crossing is judged and the one with the least margin is kept.
    A loop whose gain is negative at the lowest frequency (net positive
    feedback) starts at -180 degrees, so its margin comes out near or below 0.
    """
    frequency = np.real(_complex(frequency, "frequency"))
    gain = _complex(gain, "loop gain")
    if frequency.shape != gain.shape:
        raise MeasureError(f"{frequency.size} frequencies for {gain.size} gain points")
    if frequency.size < 3:
        raise MeasureError("fewer than 3 frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and rising")

    # reference the phase to its low-frequency value
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)

    # find every unity crossing
    log_magnitude = np.log10(np.maximum(magnitude, 1e-300))
    above = log_magnitude >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if not len(edges):
        where = "below" if not above[0] else "above"
        raise MeasureError(f"the loop gain stays {where} 1 from {frequency[0]:g} to {frequency[-1]:g} Hz")

    # interpolate each crossing on log frequency
    crossings = []
    log_frequency = np.log10(frequency)
    for index in edges:
        fraction = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
        unity = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((180 + crossing_phase, unity))
    margin, unity = min(crossings)

    return {
        "phase_margin_deg": float(margin),
        "unity_hz": float(unity),
        "crossings": len(crossings),
        "low_gain": float(np.real(gain[0])),
        "low_gain_db": float(20 * np.log10(magnitude[0])),
        "low_hz": float(frequency[0]),
    }


def _complex(values, name):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} is not a list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds values that are not finite")
    return values
