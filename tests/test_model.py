import math

import numpy as np
import pytest

from spilda.model import (gate_share, hp_mirror_gain, input_capacitance, integrator_parameters, model_card,
                          node_admittance, output_early, pole_frequency, relative_slope, slope_factor)

U_T = 0.025865

# a channel's small-signal description, the model's own equations linearised at its operating point
CHANNEL = {"io": 5e-9, "n": 1.45, "early_e": 0.25, "tracking1": 0.987, "tracking2": 0.98,
           "gain_in": 0.49, "gain_r1": 0.97, "gain_21": 0.985, "gain_12": 0.995, "gain_r2": 0.998,
           "lag1": 2.7e-6, "lag2": 2.9e-6, "c1": 21.6e-12, "c2": 22.2e-12, "c12": 0.4e-12,
           "c_ref": 1.3e-12, "c_ref1": 0.37e-12, "c_ref2": 0.38e-12, "g1": 1e-9, "g2": 0.2e-9,
           "damping": 0.5, "leak": 0.007, "g_ref": 270e-9}


def channel_admittance(channel, omega):
    """Admittance of node 1, node 2 and VREF, and the input cell's drive of node 1, at omega."""
    s = 1j * omega
    ve = channel["n"] * U_T
    unit = channel["io"] / ve
    lag1, lag2 = 1 + s * channel["lag1"], 1 + s * channel["lag2"]
    self1 = channel["tracking1"] * (1 + channel["early_e"] * ve)
    self2 = channel["tracking2"] * (1 + channel["early_e"] * ve)
    minus1 = channel["tracking1"] + (channel["tracking1"] - 1) * channel["early_e"] * ve
    minus2 = channel["tracking2"] + (channel["tracking2"] - 1) * channel["early_e"] * ve
    y = np.zeros((3, 3), complex)
    y[0, 0] = s * (channel["c1"] + channel["c12"]) + channel["g1"] + unit * (self1 * (channel["gain_in"] + channel["gain_r1"]) / lag1
                                                           - minus1 * channel["gain_21"])
    y[0, 1] = -s * channel["c12"] + unit * channel["gain_21"]
    y[0, 2] = -unit * channel["gain_r1"] / lag1
    y[1, 0] = -s * channel["c12"] - unit * channel["gain_12"] / lag2
    y[1, 1] = s * (channel["c2"] + channel["c12"]) + channel["g2"] + unit * (self2 * channel["gain_12"] / lag2 - minus2 * channel["gain_r2"])
    y[1, 2] = unit * channel["gain_r2"]
    y[2, 0] = -s * channel["c_ref1"] * channel["tracking1"]
    y[2, 1] = -s * channel["c_ref2"] * channel["tracking2"]
    y[2, 2] = s * (channel["c_ref"] + channel["c_ref1"] + channel["c_ref2"]) + channel["g_ref"]
    return y, unit * channel["gain_in"] / lag1


def extract(channel, omega=2 * math.pi * 1000, low=2 * math.pi * 10):
    y, _ = channel_admittance(channel, omega)
    follow = np.array([[channel["tracking1"], 0.001, 0.0], [0.0005, channel["tracking2"], 0.0]], complex)
    y_low, drive = channel_admittance(channel, low)
    states = np.linalg.solve(y_low, np.array([drive, 0, 0]))
    response = {"v1": states[0], "v2": states[1], "vr": states[2], "omega": low}
    return integrator_parameters(y, follow, omega, channel["n"] * U_T, channel["io"], channel["damping"], channel["leak"],
                                 channel["early_e"], response)


# SLOPES

def test_slope_factor_of_an_exponential():
    currents = [5e-9 * math.exp(v / (1.45 * U_T)) for v in (0.0, 1e-3, -1e-3)]
    assert slope_factor(*currents, 1e-3, U_T) == pytest.approx(1.45, rel=5e-4)


def test_slope_factor_refuses_falling_currents():
    currents = [5e-9 * math.exp(v / (1.45 * U_T)) for v in (0.0, -1e-3, 1e-3)]
    with pytest.raises(ValueError):
        slope_factor(*currents, 1e-3, U_T)


def test_relative_slope_of_a_line():
    assert relative_slope(5e-9, 5e-9 * 1.0125, 5e-9 * 0.9875, 0.05) == pytest.approx(0.25)
    assert relative_slope(5e-9, 5e-9 * 0.9875, 5e-9 * 1.0125, 0.05) == pytest.approx(-0.25)
    with pytest.raises(ValueError):
        relative_slope(0.0, 1e-9, 1e-9, 0.05)


# ADMITTANCE

def injection_tables(freq, conductance, capacitance, follower):
    impedance = [np.linalg.inv(conductance + 2j * math.pi * f * capacitance) for f in freq]
    tables = []
    for run in range(3):
        table = {"frequency": freq.astype(complex)}
        for row, name in enumerate(("v(a)", "v(b)", "v(c)")):
            table[name] = np.array([z[row, run] for z in impedance])
        for row, name in enumerate(("v(s1)", "v(s2)")):
            table[name] = np.array([(follower @ z)[row, run] for z in impedance])
        tables.append(table)
    return tables


NETWORK = (np.array([[70e-9, 130e-9, -130e-9], [-134e-9, 1e-9, 135e-9], [0, 0, 270e-9]]),
           np.array([[22e-12, -0.4e-12, 0], [-0.4e-12, 22.6e-12, 0], [-0.37e-12, -0.38e-12, 2e-12]]),
           np.array([[0.987, 0.002, 0.0], [0.001, 0.98, 0.0]]))


def test_node_admittance_between_sweep_points():
    freq = np.linspace(600, 1400, 17)
    conductance, capacitance, follower = NETWORK
    y, follow = node_admittance(injection_tables(freq, conductance, capacitance, follower),
                                ["v(a)", "v(b)", "v(c)"], ["v(s1)", "v(s2)"], 974.0)
    expected = conductance + 2j * math.pi * 974.0 * capacitance
    assert np.allclose(y, expected, rtol=1e-3, atol=1e-12)
    assert np.allclose(follow, follower, atol=1e-9)


def test_node_admittance_follows_the_order_of_the_runs():
    freq = np.linspace(600, 1400, 17)
    conductance, capacitance, follower = NETWORK
    tables = injection_tables(freq, conductance, capacitance, follower)
    y, _ = node_admittance([tables[1], tables[0], tables[2]], ["v(b)", "v(a)", "v(c)"], ["v(s1)"], 1000.0)
    assert y[0, 1].real == pytest.approx(conductance[1, 0], rel=1e-3)
    assert y[1, 0].real == pytest.approx(conductance[0, 1], rel=1e-3)


def test_node_admittance_refuses_bad_runs():
    freq = np.linspace(600, 1400, 17)
    tables = injection_tables(freq, *NETWORK)
    names = ["v(a)", "v(b)", "v(c)"]
    with pytest.raises(ValueError):
        node_admittance(tables, names, ["v(s1)"], 2000.0)
    with pytest.raises(KeyError):
        node_admittance(tables, names, ["v(s3)"], 1000.0)
    shifted = dict(tables[2], frequency=tables[2]["frequency"] * 1.01)
    with pytest.raises(ValueError):
        node_admittance([tables[0], tables[1], shifted], names, ["v(s1)"], 1000.0)
    with pytest.raises(ValueError):
        node_admittance(tables[:2], names, ["v(s1)"], 1000.0)


# INTEGRATOR PARAMETERS

def test_integrator_parameters_come_back():
    found = extract(CHANNEL)
    for name in ("gain_in", "gain_r1", "gain_21", "gain_12", "gain_r2", "tracking1", "tracking2"):
        assert found[name] == pytest.approx(CHANNEL[name], rel=2e-3), name
    for name in ("c1", "c2", "c12", "c_ref", "c_ref1", "c_ref2", "lag1", "lag2"):
        assert found[name] == pytest.approx(CHANNEL[name], rel=1e-2), name
    assert found["g1"] == pytest.approx(CHANNEL["g1"], rel=0.05)
    assert found["g2"] == pytest.approx(CHANNEL["g2"], rel=0.05)
    offset1 = CHANNEL["gain_21"] + CHANNEL["damping"] - CHANNEL["gain_in"] - CHANNEL["gain_r1"]
    offset2 = CHANNEL["gain_r2"] + CHANNEL["leak"] - CHANNEL["gain_12"]
    assert found["offset1"] == pytest.approx(offset1, rel=0.05)
    assert found["offset2"] == pytest.approx(offset2, rel=0.05)


def test_integrator_parameters_tell_the_nodes_apart():
    unequal = dict(CHANNEL, gain_21=0.9, gain_12=1.1, c1=20e-12, c2=24e-12, lag1=1e-6, lag2=4e-6)
    found = extract(unequal)
    assert found["gain_21"] == pytest.approx(0.9, rel=2e-3)
    assert found["gain_12"] == pytest.approx(1.1, rel=2e-3)
    assert found["c1"] == pytest.approx(20e-12, rel=1e-2)
    assert found["c2"] == pytest.approx(24e-12, rel=1e-2)
    assert found["lag1"] == pytest.approx(1e-6, rel=1e-2)
    assert found["lag2"] == pytest.approx(4e-6, rel=1e-2)


def test_integrator_parameters_refuse_a_reversed_gain():
    y, _ = channel_admittance(CHANNEL, 2 * math.pi * 1000)
    y[0, 1] = -y[0, 1].conjugate()
    follow = np.eye(2, 3, dtype=complex)
    response = {"v1": 0.004, "v2": 0.5, "vr": 0.0, "omega": 2 * math.pi * 10}
    with pytest.raises(ValueError):
        integrator_parameters(y, follow, 2 * math.pi * 1000, 1.45 * U_T, 5e-9, 0.5, 0.007, 0.25, response)


# CAPACITORS AND OUTPUTS

def test_gate_share_and_slope():
    share, slope = gate_share(15e-12, 5e-12, 15.3e-12, 14.7e-12, 0.02)
    assert share == pytest.approx(0.75)
    assert slope == pytest.approx(1.0)
    share, slope = gate_share(15e-12, 5e-12, 14.7e-12, 15.3e-12, 0.02)
    assert slope == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        gate_share(15e-12, 0.0, 15e-12, 15e-12, 0.02)


def test_hp_mirror_gain_from_the_dc_part():
    # sinks of 5 nA and 2 x 10 nA, sources of 10 nA and 5 nA mirrored at 1.02
    assert hp_mirror_gain(5e-9, 10e-9, 25e-9 - 1.02 * 15e-9, 10e-9, 5e-9) == pytest.approx(1.02)
    with pytest.raises(ValueError):
        hp_mirror_gain(5e-9, 10e-9, 10e-9, 0.0, 0.0)


def test_output_early():
    assert output_early(10e-9, 10.01e-9, 0.1) == pytest.approx(0.01)
    assert output_early(10e-9, 9.99e-9, 0.1) == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        output_early(0.0, 1e-9, 0.1)


# INPUT POLE AND CARD

def test_input_capacitance_puts_the_pole_back():
    capacitance = input_capacitance(70e3, 5e-9, 1.46, U_T)
    assert 5e-9 / (2 * math.pi * capacitance * 1.46 * U_T) == pytest.approx(70e3)
    assert capacitance == pytest.approx(0.3e-12, rel=0.02)


def test_pole_frequency_of_a_first_order_response():
    freq = np.logspace(1, 6, 201)
    assert pole_frequency(freq, 1 / (1 + 1j * freq / 70e3)) == pytest.approx(70e3, rel=5e-3)


def test_pole_frequency_refuses_a_flat_response():
    freq = np.logspace(1, 6, 201)
    with pytest.raises(ValueError):
        pole_frequency(freq, np.ones_like(freq))


def test_model_card():
    assert model_card("channel", {"io": 5e-9, "n": 1.45}) == ".model channel spilda\n+ io=5e-09\n+ n=1.45\n"
