import math

import numpy as np
import pytest

from spilda.noise import dynamic_range_db, integrated_rms, output_noise, with_thermal_noise

FREQ = np.logspace(1, 5, 41)


def test_white_noise():
    density = np.full(len(FREQ), 2e-12)
    assert integrated_rms(FREQ, density, 100, 10e3) == pytest.approx(2e-12 * math.sqrt(9900), rel=1e-12)
    assert integrated_rms(FREQ, density, 123, 7777) == pytest.approx(2e-12 * math.sqrt(7654), rel=1e-12)


def test_flicker_noise():
    density = np.sqrt(1e-20 / FREQ)
    assert integrated_rms(FREQ, density, 100, 10e3) == pytest.approx(math.sqrt(1e-20 * math.log(100)), rel=1e-12)


def test_band_on_a_sloped_density_between_grid_points():
    density = 1e-9 / FREQ
    exact = math.sqrt(1e-18 * (1 / 150 - 1 / 4500))
    assert integrated_rms(FREQ, density, 150, 4500) == pytest.approx(exact, rel=1e-12)


@pytest.mark.parametrize("f_low, f_high", [(5, 1000), (100, 2e5), (1000, 1000), (2000, 1000), (-1, 100)])
def test_band_outside_the_data_raises(f_low, f_high):
    with pytest.raises(ValueError):
        integrated_rms(FREQ, np.full(len(FREQ), 1e-12), f_low, f_high)


def test_garbled_density_raises():
    density = np.full(len(FREQ), 1e-12)
    with pytest.raises(ValueError):
        integrated_rms(FREQ, density[:-1], 100, 1000)
    density[3] = 0
    with pytest.raises(ValueError):
        integrated_rms(FREQ, density, 100, 1000)
    density[3] = np.nan
    with pytest.raises(ValueError):
        integrated_rms(FREQ, density, 100, 1000)


def test_dynamic_range():
    assert dynamic_range_db(1e-9, 1e-11) == pytest.approx(40.0)
    assert dynamic_range_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert dynamic_range_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    for signal, noise in [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, float("nan"))]:
        with pytest.raises(ValueError):
            dynamic_range_db(signal, noise)


def test_output_noise():
    freq = np.array([10.0, 100.0, 1000.0])
    h = np.array([0.5, 2j, -3.0])
    assert output_noise(freq, 1e-12, h) == pytest.approx([0.5e-12, 2e-12, 3e-12])
    assert output_noise(freq, [1e-12, 2e-12, 3e-12], h) == pytest.approx([0.5e-12, 4e-12, 9e-12])


def test_output_noise_rejects_garbled_input():
    freq = np.array([10.0, 100.0, 1000.0])
    with pytest.raises(ValueError):
        output_noise(freq, 1e-12, [1.0, 2.0])
    with pytest.raises(ValueError):
        output_noise(freq, [1e-12, 1e-12], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        output_noise(freq, -1e-12, [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        output_noise(freq, float("nan"), [1.0, 2.0, 3.0])


# THERMAL NOISE OF A SILENT RESISTOR

NETLIST = """.subckt ptat VDD VSS IP
XR src VSS VSS ptat_resistor
M1 IP src VSS VSS nfet
.ends ptat
.subckt other A B
R1 A B 1k
.ends
"""


def test_thermal_noise_goes_inside_its_subcircuit():
    text = with_thermal_noise(NETLIST, "ptat", "src", "VSS", 1.3e7)
    ptat = text[:text.index(".ends ptat")]
    assert "Rthermal thermal_sense VSS 1.300000e+07\n" in ptat
    assert "Vthermal thermal_sense VSS 0\n" in ptat
    assert "Fthermal src VSS Vthermal 1\n" in ptat
    assert text.count("Rthermal") == 1
    assert text.endswith(".subckt other A B\nR1 A B 1k\n.ends\n")


def test_thermal_noise_keeps_the_order_of_its_nodes():
    text = with_thermal_noise(NETLIST, "ptat", "VSS", "src", 2e6)
    assert "Fthermal VSS src Vthermal 1\n" in text
    assert "Rthermal thermal_sense src 2.000000e+06\n" in text


@pytest.mark.parametrize("subckt, plus, minus, resistance, error", [
    ("absent", "src", "VSS", 1e7, KeyError), ("ptat", "nowhere", "VSS", 1e7, KeyError),
    ("ptat", "sr", "VSS", 1e7, KeyError), ("ptat", "src", "VSS", 0, ValueError),
    ("ptat", "src", "VSS", -1e7, ValueError), ("ptat", "src", "VSS", "ten", ValueError),
    ("ptat", "src x", "VSS", 1e7, ValueError)])
def test_thermal_noise_rejects_a_wrong_request(subckt, plus, minus, resistance, error):
    with pytest.raises(error):
        with_thermal_noise(NETLIST, subckt, plus, minus, resistance)


def test_thermal_noise_rejects_an_unclosed_subcircuit():
    with pytest.raises(ValueError, match=".ends"):
        with_thermal_noise(".subckt ptat VDD VSS IP\nXR src VSS VSS r\n", "ptat", "src", "VSS", 1e7)
