import math

import numpy as np


def slope_factor(middle, up, down, step, u_t):
    """Slope factor n of a device from its current at the bias and with the gate `step` volts either side."""
    gain = (up - down) / (2 * step)
    if not (middle > 0 and gain > 0):
        raise ValueError(f"currents {down:.4g}, {middle:.4g}, {up:.4g} A do not rise with the gate")
    return middle / (gain * u_t)


def relative_slope(middle, high, low, step):
    """Relative change of a current per volt, from its value `step` volts either side (1/V)."""
    if not middle > 0:
        raise ValueError(f"the current is {middle:.4g} A")
    return (high - low) / (2 * step * middle)


def node_admittance(tables, nodes, followers, frequency):
    """Admittance matrix of `nodes`, and the `followers`' response to each node, at `frequency`.

    tables[k] holds the node voltages (complex, against "frequency") of the run that injects a unit
    AC current into nodes[k]. follow[i, k] is follower i's voltage per volt of node k with the other
    nodes held. The matrices are formed at each point of the sweep and then interpolated, because the
    impedances peak at a resonance and the admittances do not.
    """
    if len(tables) != len(nodes):
        raise ValueError(f"{len(tables)} injection runs for {len(nodes)} nodes")
    freq = tables[0]["frequency"].real
    for table in tables[1:]:
        if len(table["frequency"]) != len(freq) or not np.allclose(table["frequency"].real, freq):
            raise ValueError("the injection runs differ in frequency")
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency:.4g} Hz lies outside the sweep, {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz")

    def stack(names):
        missing = [name for name in names for table in tables if name not in table]
        if missing:
            raise KeyError(f"the injection runs lack {', '.join(sorted(set(missing)))}")
        return np.moveaxis(np.array([[table[name] for table in tables] for name in names]), -1, 0)

    inverse = np.linalg.inv(stack(nodes))
    follow = stack(followers) @ inverse

    def at(matrices):
        rows, columns = matrices.shape[1:]
        return np.array([[np.interp(frequency, freq, matrices[:, row, column].real)
                          + 1j * np.interp(frequency, freq, matrices[:, row, column].imag)
                          for column in range(columns)] for row in range(rows)])

    return at(inverse), at(follow)


def integrator_parameters(y, follow, omega, ve, i_o, damping, leak, early_e, response):
    """The model's E-cell gains, mirror offsets and lags, and the nodes' capacitance and conductance.

    y is the admittance of node 1, node 2 and VREF at omega (rad/s, near f0), follow the source nodes'
    response to them, ve the E unit's n U_T, damping and leak the sinks over I_O, early_e the E unit's
    relative current per volt of drain-source. response holds node 1, node 2 and VREF's voltages per
    volt of the log device's gate at a frequency far below f0, keyed "v1", "v2" and "vr" with "omega".
    Each gain is an E cell's current per volt of gate, times ve over I_O, with its mirror.
    """
    scale = ve / i_o
    tracking1, tracking2 = follow[0, 0].real, follow[1, 1].real
    gain_21 = y[0, 1].real * scale
    gain_12 = -y[1, 0].real * scale
    gain_r1 = -y[0, 2].real * scale
    gain_r2 = y[1, 2].real * scale
    c12 = -y[0, 1].imag / omega
    lag1 = y[0, 2].imag / omega / (gain_r1 / scale)
    lag2 = (y[1, 0].imag / omega + c12) / (gain_12 / scale)
    # the input cell from node 1's balance of small currents at the low frequency, where every imaginary
    # part of the admittance (capacitance and lag alike) has shrunk in proportion
    y_low = y.real + 1j * y.imag * response["omega"] / omega
    gain_in = (y_low[0, 0] * response["v1"] + y_low[0, 1] * response["v2"]
               + y_low[0, 2] * response["vr"]).real * scale

    self1 = tracking1 * (1 + early_e * ve)
    self2 = tracking2 * (1 + early_e * ve)
    c1 = y[0, 0].imag / omega - c12 + lag1 * self1 * (gain_in + gain_r1) / scale
    c2 = y[1, 1].imag / omega - c12 + lag2 * self2 * gain_12 / scale
    c_ref1 = -y[2, 0].imag / omega / tracking1
    c_ref2 = -y[2, 1].imag / omega / tracking2
    c_ref = y[2, 2].imag / omega - c_ref1 - c_ref2

    gains = {"gain_in": gain_in, "gain_r1": gain_r1, "gain_21": gain_21, "gain_12": gain_12, "gain_r2": gain_r2}
    for name, value in gains.items():
        if not value > 0:
            raise ValueError(f"{name} is {value:.4g}; an E cell's gain must be positive")
    minus1 = tracking1 + (tracking1 - 1) * early_e * ve
    minus2 = tracking2 + (tracking2 - 1) * early_e * ve
    return {
        **gains,
        "offset1": gain_21 + damping - gain_in - gain_r1,
        "offset2": gain_r2 + leak - gain_12,
        "tracking1": tracking1, "tracking2": tracking2, "lag1": lag1, "lag2": lag2,
        "c1": c1, "c2": c2, "c12": c12, "c_ref": c_ref, "c_ref1": c_ref1, "c_ref2": c_ref2,
        "g1": y[0, 0].real - (self1 * (gain_in + gain_r1) - minus1 * gain_21) / scale,
        "g2": y[1, 1].real - (self2 * gain_12 - minus2 * gain_r2) / scale,
    }


def gate_share(c_gate, c_mim, c_gate_up, c_gate_down, step):
    """The native gate's share of a node's arrays, and its capacitance's relative change per volt.

    c_gate_up and c_gate_down are the gate's capacitance `step` volts above and below the state.
    """
    if not (c_gate > 0 and c_mim > 0):
        raise ValueError(f"capacitances of {c_gate:.4g} F and {c_mim:.4g} F")
    return c_gate / (c_gate + c_mim), (c_gate_up - c_gate_down) / (2 * step * c_gate)


def hp_mirror_gain(log, reference, hp, lp, bp):
    """Gain of the HP output's source mirror, from its DC part.

    The HP output sinks the input expander's current (the log device's, `log`) and two reference
    expanders' (2 `reference`), less the mirrored LP and BP expanders' currents.
    """
    if not lp + bp > 0:
        raise ValueError("the LP and BP expanders carry no current")
    return (log + 2 * reference - hp) / (lp + bp)


def output_early(current, raised, step):
    """An output's relative change of current per volt, from its current at the pin and `step` volts higher."""
    if not current > 0:
        raise ValueError(f"the output carries {current:.4g} A")
    return (raised / current - 1) / step


def input_capacitance(pole_hz, current, n_log, u_t):
    """Capacitance on the log device's gate that puts its pole at `pole_hz` at `current`."""
    return current / (2 * math.pi * pole_hz * n_log * u_t)


def pole_frequency(freq, response):
    """Frequency at which |response| has fallen to 1/sqrt(2) of its first value, log-interpolated."""
    ratio = np.abs(np.asarray(response) / response[0])
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response has no pole inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(1 / math.sqrt(2), [ratio[k], ratio[k - 1]], np.log([freq[k], freq[k - 1]]))))


def model_card(name, parameters):
    """A .model card for the Verilog-A module spilda."""
    return f".model {name} spilda\n" + "".join(f"+ {key}={value:.8g}\n" for key, value in parameters.items())
