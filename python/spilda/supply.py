import math

import numpy as np
from scipy.interpolate import CubicSpline

from spilda import ac
from spilda._validate import frequency_grid, number, vector

# the output must be flat before the step, and its last stretch quiet against the peak
FLAT_SHARE = 1e-3       # of the DC part
SETTLED_SHARE = 0.1     # of the peak disturbance


def _magnitude(freq, h, name):
    magnitude = np.abs(vector(h, name, length=len(freq), complex_ok=True))
    if np.any(magnitude <= 0):
        raise ValueError(f"{name} is zero at some frequency, so its level in dB is undefined")
    return magnitude


def input_referred_db(freq, h_supply, h_signal, i_o):
    """An output's response to the supply, referred to the input through its response to the signal.

    h_supply is in amperes per volt of supply and h_signal in amperes per ampere of input, both at the
    same output. The result is in dB against I_O per volt, so it reads as the input modulation index that
    a 1 V supply tone equals.
    """
    freq = frequency_grid(freq)
    supply = _magnitude(freq, h_supply, "h_supply")
    signal = _magnitude(freq, h_signal, "h_signal")
    i_o = number(i_o, "i_o", positive=True)
    return 20 * np.log10(supply / (signal * i_o))


def level_at(freq, level_db, f):
    """A level in dB read at f from a spline over log frequency."""
    freq = frequency_grid(freq)
    level_db = vector(level_db, "level_db", length=len(freq))
    f = number(f, "f", positive=True)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the sweep, {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz")
    return float(CubicSpline(np.log10(freq), level_db)(math.log10(f)))


def supply_rejection(freq, h_supply, h_signal, i_o):
    """The BP output's input-referred supply transfer over the sweep and at the signal's own f0.

    Each response is read at f0 from its own level in dB, so the rejection's sharp nulls elsewhere in the
    sweep do not bend the spline there.
    """
    curve = input_referred_db(freq, h_supply, h_signal, i_o)
    f0 = ac.bandpass(freq, h_signal)["f0_hz"]
    supply = level_at(freq, 20 * np.log10(np.abs(h_supply)), f0)
    signal = level_at(freq, 20 * np.log10(np.abs(h_signal)), f0)
    return {"f0_hz": f0, "rejection_db": supply - signal - 20 * math.log10(i_o), "curve_db": curve}


def step_disturbance(time, current, step_start, quiet):
    """Peak and settled change of an output current after a supply step, as shares of its DC part.

    current is the output's current with its DC part positive. The DC part is its last value before
    step_start, which it must hold within FLAT_SHARE over the second half of the time before. The output must have
    settled over the last `quiet` seconds, staying there within SETTLED_SHARE of the peak disturbance
    of its final value.
    """
    time = vector(time, "time", minimum_length=3)
    current = vector(current, "current", length=len(time))
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    step_start = number(step_start, "step_start")
    quiet = number(quiet, "quiet", positive=True)
    if not time[0] < step_start < time[-1] - quiet:
        raise ValueError(f"the step at {step_start:g} s and a quiet stretch of {quiet:g} s do not fit in "
                         f"{time[0]:g} s to {time[-1]:g} s")

    before = (time >= (time[0] + step_start) / 2) & (time < step_start)
    if not before.any():
        raise ValueError("no point before the step")
    dc = float(current[before][-1])
    if not dc > 0:
        raise ValueError(f"the output's DC part is {dc:.4g} A before the step")
    drift = np.max(np.abs(current[before] - dc)) / dc
    if drift > FLAT_SHARE:
        raise ValueError(f"the output moves by {drift:.2%} of its DC part before the step")

    after = time >= step_start
    peak = np.max(np.abs(current[after] - dc)) / dc
    last = time >= time[-1] - quiet
    final = float(np.mean(current[last]))
    ripple = np.max(np.abs(current[last] - final)) / dc
    if ripple > SETTLED_SHARE * peak:
        raise ValueError(f"the output still moves by {ripple:.3%} of its DC part over the last "
                         f"{quiet * 1e3:g} ms, against a peak of {peak:.3%}")
    return {"peak": float(peak), "shift": (final - dc) / dc}
