import math
import re

import numpy as np

from spilda._validate import frequency_grid, number, vector
from spilda.netlist import add_to_subcircuit, subcircuit_body


def integrated_rms(freq, density, f_low, f_high):
    """RMS of a noise density (units/sqrt(Hz)) over [f_low, f_high].

    The power density is taken as a power law between grid points and each
    segment is integrated exactly, so white and 1/f noise come out exact on
    any log grid.
    """
    freq = frequency_grid(freq)
    density = vector(density, "density", length=len(freq))
    f_low = number(f_low, "f_low", positive=True)
    f_high = number(f_high, "f_high", positive=True)
    if f_low >= f_high:
        raise ValueError(f"the band {f_low:.4g} Hz to {f_high:.4g} Hz is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"the band {f_low:.4g} Hz to {f_high:.4g} Hz is outside the data, "
                         f"{freq[0]:.4g} Hz to {freq[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise ValueError("density must be positive")

    # band edges on the log-log curve
    log_freq = np.log(freq)
    log_power = 2 * np.log(density)
    inner = (freq > f_low) & (freq < f_high)
    edges = np.log([f_low, f_high])
    x = np.concatenate(([edges[0]], log_freq[inner], [edges[1]]))
    p = np.concatenate(([np.interp(edges[0], log_freq, log_power)], log_power[inner],
                        [np.interp(edges[1], log_freq, log_power)]))

    # integral of exp(p) df with f = exp(x), per segment
    width = np.diff(x)
    exponent = np.diff(p) + width
    start = np.exp(p[:-1] + x[:-1])
    small = np.abs(exponent) < 1e-9
    factor = np.where(small, width, np.expm1(exponent) / np.where(small, 1.0, exponent) * width)
    return math.sqrt(float(np.sum(start * factor)))


def dynamic_range_db(signal_rms, noise_rms):
    """20 log10 of signal over noise, both rms."""
    signal_rms = number(signal_rms, "signal_rms", positive=True)
    noise_rms = number(noise_rms, "noise_rms", positive=True)
    return 20 * math.log10(signal_rms / noise_rms)


def output_noise(freq, input_density, h):
    """Output noise density: an input-referred density (scalar or per point) times |h|."""
    freq = frequency_grid(freq)
    h = vector(h, "h", length=len(freq), complex_ok=True)
    if np.ndim(input_density) == 0:
        input_density = np.full(len(freq), number(input_density, "input_density"))
    input_density = vector(input_density, "input_density", length=len(freq))
    if np.any(input_density < 0):
        raise ValueError("input_density must not be negative")
    return input_density * np.abs(h)


def with_thermal_noise(text, subckt, plus, minus, resistance):
    """The netlist with the thermal noise of a silent resistor added inside `subckt`.

    A linear resistor of the same value, shorted by a 0 V source, carries the noise current 4kT/R and
    no DC; a unity current-controlled current source drives that current between `plus` and `minus`.
    The kit's res_xhigh_po body is a behavioural element, which .noise treats as noiseless.
    """
    resistance = number(resistance, "resistance", positive=True)
    for name, value in (("plus", plus), ("minus", minus)):
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", value):
            raise ValueError(f"{name} must be a single word, not {value!r}")
    start, end = subcircuit_body(text, subckt)
    for node in (plus, minus):
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", text[start:end]):
            raise KeyError(f"the subcircuit {subckt} has no node {node}")
    lines = (f"Rthermal thermal_sense {minus} {resistance:.6e}\n"
             f"Vthermal thermal_sense {minus} 0\n"
             f"Fthermal {plus} {minus} Vthermal 1\n")
    return add_to_subcircuit(text, subckt, lines)
