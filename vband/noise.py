"""Noise figure estimate"""

import math
import re

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(input_density, source_resistance, kelvin):
    """Noise factor from the input-referred noise voltage density (V^2/Hz) at the source EMF.

    The source resistor is simulated at the bench temperature, so its own noise
    is taken out and the rest is referred to the standard 290 K source.
    """
    if not (math.isfinite(input_density) and input_density > 0):
        raise MeasureError(f"input-referred noise {input_density:g} V^2/Hz is not a positive number")
    source = 4 * BOLTZMANN * kelvin * source_resistance
    return 1 + (input_density - source) / (4 * BOLTZMANN * REFERENCE_KELVIN * source_resistance)


def dsb_estimate(frontend_factor, core_density, conversion_gain, source_resistance=50.0):
    """Friis estimate of the double-sideband noise factor of front end and switching core.

    conversion_gain is the voltage gain from the source EMF to the baseband
    output for one sideband. In a DSB measurement the source noise of both
    sidebands reaches the output, so the core's output noise is referred to
    twice the converted source noise.
    """
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise MeasureError(f"conversion gain {conversion_gain:g} is not positive, so the core noise cannot be referred to the input")
    if not (math.isfinite(core_density) and core_density >= 0):
        raise MeasureError(f"core output noise {core_density:g} V^2/Hz is not a number")
    if not (math.isfinite(frontend_factor) and frontend_factor >= 1):
        raise MeasureError(f"front-end noise factor {frontend_factor:g} is below 1")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * source_resistance
    core_term = core_density / (2 * conversion_gain ** 2 * source)
    return frontend_factor + core_term, core_term


def density_at(frequencies, spectrum, frequency, tolerance=1e-6):
    """Noise power density (V^2/Hz) of a .noise spectrum at one of its own frequency points."""
    frequencies = np.real(np.asarray(frequencies))
    index = np.flatnonzero(np.abs(frequencies - frequency) <= tolerance * frequency)
    if not len(index):
        found = ", ".join(f"{value:g}" for value in frequencies) or "none"
        raise MeasureError(f"the noise spectrum has no point at {frequency:g} Hz (it has {found})")
    return float(np.abs(np.asarray(spectrum)[index[0]]) ** 2)


def contributions(plot):
    """Output noise power density (V^2/Hz) of each noise source in a .noise plot with per-device output.

    ngspice gives each device's output noise density in V/sqrt(Hz) as
    onoise_DEVICE, and its parts as onoise_DEVICE_PART.
    """
    names = {name[len("onoise_"):] for name in plot.names() if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        tail = name.rfind(".") + 1
        parents = [name[:index] for index in range(tail, len(name)) if name[index] == "_"]
        if not any(parent in names for parent in parents):
            devices[name] = float(np.abs(plot[f"onoise_{name}"][0]) ** 2)
    if not devices:
        raise MeasureError("the noise plot holds no per-device output noise")
    total = float(np.abs(plot["onoise_spectrum"][0]) ** 2)
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise MeasureError(f"per-device noise sums to {sum(devices.values()):g} V^2/Hz, not the total {total:g} V^2/Hz")
    return devices


def shares(devices, groups):
    """Percentage of the output noise power in each group of devices, by a pattern that the device's path must start with; the first matching group takes a device."""
    total = sum(devices.values())
    result = {label: 0.0 for label, _ in groups}
    result["other"] = 0.0
    for name, power in devices.items():
        path = name.split(".", 1)[1] if "." in name else name
        label = next((label for label, pattern in groups if re.match(pattern, path)), "other")
        result[label] += 100 * power / total
    return result


def db(factor):
    return 10 * math.log10(factor)
