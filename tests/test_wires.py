import os
from pathlib import Path

import numpy
import pytest

from oswirepath.paths.wires import LENGTHS_UM, SCENARIOS, WireError, check_group, read_rc, scenario

CASES = Path(__file__).parent / "cases" / "wires"


@pytest.fixture(scope="module")
def rc():
    return read_rc(Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "setRC.tcl")


# the flow's RC file

@pytest.mark.parametrize("layer, resistance, capacitance", [
    ("M1", 0.0704175, 1e-10),
    ("M2", 0.0462311, 0.184542),
    ("M3", 0.0363251, 0.153955),
])
def test_layer_values(rc, layer, resistance, capacitance):
    assert rc.layer(layer) == pytest.approx((resistance, capacitance), rel=1e-9), \
        f"{layer} read as {rc.layer(layer)} kohm/um, fF/um"


@pytest.mark.parametrize("via", ["V1", "V2"])
def test_via_values(rc, via):
    assert rc.via(via) == pytest.approx(0.0172, rel=1e-9), f"{via} read as {rc.via(via)} kohm"


# broken RC files

def test_missing_layer_line_fails():
    with pytest.raises(WireError) as error:
        read_rc(CASES / "setrc_no_m2.tcl")
    message = str(error.value).split(": ", 1)[1]
    assert "M2" in message, f"message does not name the missing M2: {error.value}"


def test_garbled_value_fails_naming_line():
    path = CASES / "setrc_garbled.tcl"
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1) if "4.6x" in line)

    with pytest.raises(WireError) as error:
        read_rc(path)
    assert f"line {number}" in str(error.value), f"message does not name line {number}: {error.value}"
    assert "4.6x" in str(error.value), f"message does not quote the garbled value: {error.value}"


def test_layer_without_capacitance_fails():
    with pytest.raises(WireError, match="M3 has no -capacitance"):
        read_rc(CASES / "setrc_no_capacitance.tcl")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WireError, match="cannot read"):
        read_rc(tmp_path / "setRC.tcl")


# scenarios and layer groups

def test_unknown_scenario_lists_known():
    with pytest.raises(WireError) as error:
        scenario("rho9")
    for name in ("rho1", "rho2", "rho3", "rho4", "rho5"):
        assert name in str(error.value), f"message does not list {name}: {error.value}"
    assert len(SCENARIOS) == 5, f"scenarios are {sorted(SCENARIOS)}, expected five"


def test_unknown_group_fails():
    with pytest.raises(WireError, match="m4m5"):
        check_group("m4m5")


@pytest.mark.parametrize("name, layer, expected", [
    ("rho5", "M1", 13.9 / 3.41),
    ("rho1", "M2", 9.93 / 3.36),
    ("rho4", "M1", 1.0),
    ("rho4", "M3", 1.0),
])
def test_multiplier_by_hand(name, layer, expected):
    value = scenario(name).multiplier(layer)
    assert value == pytest.approx(expected, rel=1e-12), f"{name} {layer} multiplier is {value}, expected {expected}"


# The rho3 columns of M1 and M2-M3 lie within 0.1% of each other, so a swapped column
# shows only against the hand values at full precision.
def test_multiplier_takes_own_column():
    m1, m2 = scenario("rho3").multiplier("M1"), scenario("rho3").multiplier("M2")

    assert m1 == pytest.approx(4.96 / 3.41, rel=1e-12), f"rho3 M1 multiplier is {m1}"
    assert m2 == pytest.approx(4.89 / 3.36, rel=1e-12), f"rho3 M2 multiplier is {m2}"
    assert m1 != pytest.approx(m2, rel=1e-6), f"rho3 gives M1 and M2 the same multiplier {m1}"


# bench lengths

def test_lengths_follow_log_spacing():
    reference = numpy.geomspace(0.162, 200, 10)

    assert len(LENGTHS_UM) == 10, f"{len(LENGTHS_UM)} lengths, expected ten"
    assert all(a < b for a, b in zip(LENGTHS_UM, LENGTHS_UM[1:])), f"lengths not increasing: {LENGTHS_UM}"
    for length, point in zip(LENGTHS_UM, reference):
        assert abs(length / point - 1) < 0.005, f"length {length} um is more than 0.5% off {point:.4g} um"
    for length in (0.162, 18.6, 90.6, 200.0):
        assert length in LENGTHS_UM, f"{length} um is not among {LENGTHS_UM}"
