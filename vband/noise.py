"""Noise figure estimate"""

import math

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


def db(factor):
    return 10 * math.log10(factor)
