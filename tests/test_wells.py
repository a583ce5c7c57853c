import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from spilda.waves import read_figures

ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
CORNERS = tomllib.loads((ROOT / "signoff" / "spilda.limits.toml").read_text())["corner"]

# Magic's linear well capacitance on S1 and S2, which the cell leaves out
MAGIC_FF = {"s1": 162.0, "s2": 141.0}
SOURCE_VOLTS = {"s1": 0.067, "s2": 0.066}

# the diodes take no resistor or capacitor parameter, but the kit's global file reads them
KIT_LINES = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/parameters_fet_{process}.spice
.include {kit}/parameters_res_nom.spice
.include {kit}/parameters_cap_nom.spice
.include {kit}/models_global.spice
.include {kit}/models_diodes.spice
"""

# the kit's own diodes with the drawn areas and perimeters, each driven alone like the cell's nodes
KIT_DIODES = """Vp1 P1 0 dc 0.067 ac 1
XP1 P1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1283.8 perim=178.1
Vp2 P2 0 dc 0.066 ac 1
XP2 P2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1118.1 perim=159.8
Vsub SUB 0 dc 0 ac 1
XD1 SUB VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1560.0 perim=190.1
XD2 SUB VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1366.8 perim=171.8
"""
KIT_FIGURES = """let kit_s1 = mag(i(vp1))*scale
let kit_s2 = mag(i(vp2))*scale
let kit_deep = mag(i(vsub))*scale
print s1 s2 deep kit_s1 kit_s2 kit_deep > caps.txt
"""

# 1 V of AC at 1 kHz on a node gives a current of 2 pi 1 kHz C
DECK = """wells against the kit's diodes
{parameters}
.temp {temp}
.param vdd = {vdd}
{temp_c}
.include {cell}

Vdd VDD 0 {vdd}
Vss VSS 0 dc 0 ac 1
Vs1 S1 0 dc 0.067 ac 1
Vs2 S2 0 dc 0.066 ac 1
Xwells VDD VSS S1 S2 wells
{diodes}
.control
ac lin 1 1k 1k
let scale = 1e15/(2*pi*1k)
let s1 = mag(i(vs1))*scale
let s2 = mag(i(vs2))*scale
let deep = mag(i(vss))*scale
{figures}
.endc
.end
"""
CELL_FIGURES = "print s1 s2 deep > caps.txt"

# the kit's tt values of the two parameters, without the kit
NOMINAL = ".param sw_pw_dnw_cj = 3.824e-4 sw_dnw_sub_cj = 7.743e-5"


def simulate(folder, corner, parameters=None, temp_c=True):
    """Capacitances in fF of the cell, and with the kit's parameters of its diodes, at a corner.

    With `parameters`, those lines stand in for the kit and its diodes are left out. A failed run raises
    RuntimeError.
    """
    kit = parameters is None
    deck = DECK.format(parameters=KIT_LINES.format(kit=KIT, process=corner["process"]) if kit else parameters,
                       temp=corner["temp"], vdd=corner["vdd"],
                       temp_c=f".param temp_c = {corner['params']['temp_c']}" if temp_c else "",
                       cell=ROOT / "cells" / "wells.spice", diodes=KIT_DIODES if kit else "",
                       figures=KIT_FIGURES if kit else CELL_FIGURES)
    (folder / "wells.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "wells.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in log or not (folder / "caps.txt").is_file():
        raise RuntimeError(f"ngspice failed: {log}")
    names = ["s1", "s2", "deep"] + ["kit_s1", "kit_s2", "kit_deep"] * kit
    return read_figures(folder / "caps.txt", names)


def corner(name):
    return next(corner for corner in CORNERS if corner["name"] == name)


def test_the_corners_are_the_five_locked_ones():
    assert [corner["name"] for corner in CORNERS] == ["tt", "slow", "fast", "sf_cold", "fs_hot"]


@pytest.mark.parametrize("name", [corner["name"] for corner in CORNERS])
def test_wells_follow_the_kit_at_every_corner(tmp_path, name):
    caps = simulate(tmp_path, corner(name))
    for node in ("s1", "s2"):
        assert caps[node] + MAGIC_FF[node] == pytest.approx(caps[f"kit_{node}"], rel=2e-4)
    assert caps["deep"] == pytest.approx(caps["kit_deep"], rel=2e-4)


def test_wells_at_tt_keep_their_totals(tmp_path):
    caps = simulate(tmp_path, corner("tt"))
    assert caps["s1"] + MAGIC_FF["s1"] == pytest.approx(355.4, abs=0.1)
    assert caps["s2"] + MAGIC_FF["s2"] == pytest.approx(310.7, abs=0.1)
    assert caps["deep"] == pytest.approx(174.2 + 155.8, abs=0.2)


@pytest.mark.parametrize("high, low", [("slow", "tt"), ("fs_hot", "slow"), ("tt", "fast"), ("fast", "sf_cold")])
def test_wells_order_by_corner(tmp_path, high, low):
    (tmp_path / high).mkdir()
    (tmp_path / low).mkdir()
    larger, smaller = simulate(tmp_path / high, corner(high)), simulate(tmp_path / low, corner(low))
    assert larger["s1"] > smaller["s1"] + 10
    assert larger["s2"] > smaller["s2"] + 10


def test_wells_from_the_two_parameters_alone(tmp_path):
    caps = simulate(tmp_path, corner("tt"), parameters=NOMINAL)
    assert caps["s1"] == pytest.approx(355.4 - MAGIC_FF["s1"], abs=0.1)
    assert caps["s2"] == pytest.approx(310.7 - MAGIC_FF["s2"], abs=0.1)


@pytest.mark.parametrize("parameters", [".param sw_dnw_sub_cj = 7.743e-5", ".param sw_pw_dnw_cj = 3.824e-4", ""])
def test_wells_fail_without_a_kit_parameter(tmp_path, parameters):
    with pytest.raises(RuntimeError, match="Undefined parameter"):
        simulate(tmp_path, corner("tt"), parameters=parameters)


def test_wells_fail_without_temp_c(tmp_path):
    with pytest.raises(RuntimeError, match="Undefined parameter"):
        simulate(tmp_path, corner("tt"), parameters=NOMINAL, temp_c=False)


def test_a_junction_below_magics_part_fails(tmp_path):
    # a p-well junction a tenth of the kit's, less than Magic's linear part
    with pytest.raises(RuntimeError, match=r"cpw1 .*-inf"):
        simulate(tmp_path, corner("tt"), parameters=".param sw_pw_dnw_cj = 3.824e-5 sw_dnw_sub_cj = 7.743e-5")
