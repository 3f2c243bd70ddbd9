import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oswirepath.cells.pinstudy import StudyKey
from oswirepath.paths import wires
from oswirepath.study import elmore
from oswirepath.study.boundary import BoundaryError
from oswirepath.study.elmore import StageResponse, TableLine

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "cells"

# slews 10, 20, 40 ps by loads 1, 2, 4 fF; no two corners equal and not bilinear
TABLE = ((10.0, 20.0, 40.0), (1.0, 2.0, 4.0), ((5.0, 7.0, 12.0), (6.0, 9.0, 13.0), (9.0, 11.0, 19.0)))


# tables

def test_table_line_off_the_grid_in_both_axes():
    # slew 15 ps is halfway between the first two rows: 5.5, 8, 12.5; load 1.5 fF halfway on 5.5 to 8
    value, intercept, slope = TableLine(TABLE, 15.0).at(1.5)
    assert slope == pytest.approx(2.5)
    assert intercept == pytest.approx(3.0)
    assert value == pytest.approx(6.75)


def test_table_line_in_the_last_interval_of_both_axes():
    # slew 35 ps is three quarters of the way from 20 to 40: 8.25, 10.5, 17.5; load 3 fF on 10.5 to 17.5
    value, intercept, slope = TableLine(TABLE, 35.0).at(3.0)
    assert slope == pytest.approx(3.5)
    assert value == pytest.approx(14.0)
    assert intercept == pytest.approx(3.5)


def test_table_line_goes_on_past_the_last_load_and_before_the_first():
    line = TableLine(TABLE, 20.0)
    assert line.at(6.0) == pytest.approx((17.0, 5.0, 2.0))
    assert line.at(0.5) == pytest.approx((4.5, 3.0, 3.0))


def test_table_line_on_a_grid_point_is_the_entry():
    assert TableLine(TABLE, 40.0).at(2.0)[0] == pytest.approx(11.0)
    assert TableLine(TABLE, 10.0).at(1.0) == pytest.approx((5.0, 3.0, 2.0))


def test_table_line_off_the_slew_axis_fails():
    with pytest.raises(Exception, match="outside the table"):
        TableLine(TABLE, 50.0)


# wire

def test_wire_pieces_and_elmore_by_hand(kit):
    rc = wires.read_rc(kit.setrc)
    rho5 = wires.scenario("rho5")

    # metals 2-3 at rho5, 100 um: V1, 50 um of M2, V2, 50 um of M3, V1, from setRC.tcl
    m2 = 0.0462311 * 50 * 13.8 / 3.36
    m3 = 0.0363251 * 50 * 13.8 / 3.36
    via = 0.0172
    c2, c3 = 0.184542 * 50, 0.153955 * 50
    pieces = elmore.wire_pieces("m2m3", 100.0, rc, rho5)
    flat = [value for piece in pieces for value in piece]
    assert flat == pytest.approx([via, 0.0, m2, c2, via, 0.0, m3, c3, via, 0.0], rel=1e-6)

    pin = 0.27
    hand = via * (c2 + c3 + pin) + m2 * (c2 / 2 + c3 + pin) + via * (c3 + pin) + m3 * (c3 / 2 + pin) + via * pin
    assert elmore.elmore_ps(pieces, pin) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(150.61, rel=1e-4)


def test_metal_1_elmore_is_its_resistance_into_the_pin(kit):
    pieces = elmore.wire_pieces("m1", 469.0, wires.read_rc(kit.setrc), wires.scenario("rho4"))
    assert len(pieces) == 1
    assert pieces[0] == pytest.approx((0.0704175 * 469.0, 469e-10))
    assert elmore.elmore_ps(pieces, 0.25) == pytest.approx(0.0704175 * 469.0 * (0.25 + 469e-10 / 2))


def test_ladder_moments_near_the_distributed_line():
    resistance, capacitance, load = 4.0, 16.0, 0.3
    moments = elmore.admittance_moments([(resistance, capacitance)], load)
    exact = (capacitance + load,
             -resistance * (capacitance ** 2 / 3 + capacitance * load + load ** 2),
             resistance ** 2 * (2 * capacitance ** 3 / 15 + 2 * capacitance ** 2 * load / 3 + capacitance * load ** 2
                                + load ** 3))
    assert moments[0] == pytest.approx(exact[0], rel=1e-12)
    assert moments[1] == pytest.approx(exact[1], rel=2e-3)
    assert moments[2] == pytest.approx(exact[2], rel=2e-3)


def test_pi_model_of_an_open_line_and_of_a_lumped_pin():
    # the bench's 20 sections against the distributed line's C/6, 12R/25 and 5C/6
    near, resistance, far = elmore.pi_model(elmore.admittance_moments([(25.0, 12.0)], 0.0))
    assert (near, resistance, far) == pytest.approx((12.0 / 6, 12 * 25.0 / 25, 5 * 12.0 / 6), rel=1e-2)
    assert elmore.pi_model(elmore.admittance_moments([(30.0, 0.0)], 0.25)) == pytest.approx((0.0, 30.0, 0.25))
    assert elmore.pi_model((0.7, 0.0, 0.0)) == (0.7, 0.0, 0.0)


def test_effective_capacitance_by_hand_and_at_its_limits():
    # far 2 fF behind 5 kohm, a 20 ps ramp: 10 ps to its middle against a 10 ps time constant
    assert elmore.effective_ff(1.0, 5.0, 2.0, 20.0) == pytest.approx(1.0 + 2.0 * math.exp(-1.0), rel=1e-12)
    assert elmore.effective_ff(1.0, 5.0, 2.0, 0.0) == 1.0
    assert elmore.effective_ff(1.0, 5.0, 2.0, 1e9) == pytest.approx(3.0, rel=1e-6)
    assert elmore.effective_ff(1.0, 0.0, 2.0, 20.0) == 3.0


# one pole behind a ramp

def test_ramp_crossings_by_hand():
    # after the ramp: tau ln(2 (e - 1)) for a ramp as long as tau
    assert elmore.ramp_delay_ps(10.0, 10.0) == pytest.approx(10.0 * math.log(2 * (math.e - 1)) - 5.0, rel=1e-12)
    # on the ramp: t - (1 - exp(-t)) = 5 for tau 1 ps and a 10 ps ramp
    time = elmore.ramp_crossing_ps(1.0, 10.0, 0.5)
    assert time - (1 - math.exp(-time)) == pytest.approx(5.0, abs=1e-12)
    assert elmore.ramp_delay_ps(1.0, 10.0) == pytest.approx(0.99752, abs=1e-5)


def test_ramp_delay_from_a_step_to_a_slow_ramp():
    assert elmore.ramp_delay_ps(10.0, 0.0) == pytest.approx(10.0 * math.log(2))
    assert elmore.ramp_delay_ps(10.0, 1e5) == pytest.approx(10.0, rel=1e-4)
    assert elmore.ramp_slew_ps(10.0, 0.0) == pytest.approx(10.0 * math.log(9))
    assert elmore.ramp_slew_ps(0.0, 50.0) == pytest.approx(40.0)


@pytest.mark.parametrize("tau, slew", [(10.0, 30.0), (1.0, 80.0), (50.0, 200.0)])
def test_source_ramp_gives_the_slew_back(tau, slew):
    ramp = elmore.source_ramp_ps(tau, slew)
    assert elmore.ramp_slew_ps(tau, ramp) == pytest.approx(slew, rel=1e-9)


def test_a_slew_below_the_step_needs_no_ramp():
    assert elmore.source_ramp_ps(10.0, 10.0 * math.log(9) - 0.01) == 0.0


# the stage response

def test_driver_pin_without_shielding_is_one_pole_behind_the_ramp():
    response = StageResponse(2.0, 30.0, 5.0, 0.0, 0.0, 4.0)
    assert response.crossing_ps("driver") == pytest.approx(elmore.ramp_crossing_ps(10.0, 30.0, 0.5), rel=1e-9)
    assert response.crossing_ps("pin") > response.crossing_ps("driver")


def test_a_drive_resistance_of_nothing_fails():
    with pytest.raises(BoundaryError, match="not positive"):
        StageResponse(0.0, 30.0, 5.0, 1.0, 1.0, 4.0)


def test_a_pin_pole_that_meets_a_network_pole_still_crosses():
    response = StageResponse(2.0, 0.0, 5.0, 0.0, 0.0, 10.0)
    assert response.crossing_ps("pin") == pytest.approx(10.0 * 1.678347, rel=1e-5)


LINEAR_DECK = """* linear stage of the prediction, second simulation by tests/test_elmore.py
vs s 0 pwl(0 0 {ramp}p 1 10n 1)
rd s d {drive}k
c1 d 0 {near}f
rpi d f {pi}k
c2 f 0 {far}f
ebuf b 0 d 0 1
re b p 1k
ce p 0 {elmore}f
.tran 0.01p 2n 0 0.05p
.meas tran td when v(d)=0.5 rise=1
.meas tran tp when v(p)=0.5 rise=1
.end
"""


@pytest.mark.ngspice
def test_stage_response_against_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    values = {"ramp": 25.0, "drive": 3.0, "near": 2.0, "pi": 4.0, "far": 10.0, "elmore": 30.0}
    deck = tmp_path / "linear.sp"
    deck.write_text(LINEAR_DECK.format(**values))
    text = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    found = {match.group(1): float(match.group(2)) * 1e12
             for match in re.finditer(r"^(td|tp)\s*=\s*(\S+)", text, re.MULTILINE)}
    assert set(found) == {"td", "tp"}, text
    response = StageResponse(values["drive"], values["ramp"], values["near"], values["pi"], values["far"],
                             values["elmore"])
    assert response.crossing_ps("driver") == pytest.approx(found["td"], rel=1e-3)
    assert response.crossing_ps("pin") == pytest.approx(found["tp"], rel=1e-3)


# the search

@pytest.mark.parametrize("bumps", [(0.5, 40.0), (40.0, 0.5)], ids=["small bump first", "large bump first"])
def test_first_crossing_takes_the_shorter_of_two(bumps):
    # wire over gate from 3 to 30 um, under again to 300 um, over beyond
    def gap(length):
        if 3.0 <= length < 30.0:
            return bumps[0]
        if length >= 300.0:
            return bumps[1]
        return -1.0

    assert elmore.first_crossing(gap) == pytest.approx(3.0, rel=1e-9)


def test_a_prediction_that_never_crosses_or_starts_crossed_fails():
    with pytest.raises(BoundaryError, match="does not cross"):
        elmore.first_crossing(lambda length: -1.0)
    with pytest.raises(BoundaryError, match="already at"):
        elmore.first_crossing(lambda length: 0.0)


# one key by hand

def written(cell: str, pin: str) -> tuple[float, float]:
    text = (LIBRARY / f"{cell}.lib").read_text()
    group = re.search(r"pin \(" + pin + r"\) \{(.*?)\}", text, re.DOTALL).group(1)
    return (float(re.search(r"rise_capacitance : (\S+);", group).group(1)),
            float(re.search(r"fall_capacitance : (\S+);", group).group(1)))


def slew_row(cell: str, table: str, slew_index: int) -> tuple[list[float], list[float]]:
    text = (LIBRARY / f"{cell}.lib").read_text()
    block = re.search(table + r" \(\w+\) \{\s*index_1 \(\"[^\"]*\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);",
                      text, re.DOTALL)
    loads = [float(value) for value in block.group(1).split(",")]
    rows = re.findall(r"\"([^\"]*)\"", block.group(2))
    return loads, [float(value) for value in rows[slew_index].split(",")]


def test_one_key_by_hand(kit):
    key = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho4")
    predict = elmore.predictor(key, LIBRARY, wires.read_rc(kit.setrc), kit)
    length = 469.0
    found = predict.at(length)

    # the wire from setRC.tcl and the written pin, each edge's figure
    pins = written("NAND2xp33_ASAP7_75t_R", "B")
    resistance = 0.0704175 * length
    assert found.wire_kohm == pytest.approx(resistance, rel=1e-6)
    assert found.wire_ff == pytest.approx(1e-10 * length, rel=1e-6)
    assert found.pin_ff == pytest.approx(sum(pins) / 2, rel=1e-6)
    assert found.elmore_ps == pytest.approx(resistance * sum(pins) / 2, rel=1e-6)

    # the slope of INVx1's tables at 20 ps, the third slew, where the effective capacitance lies
    slopes = []
    for table in ("cell_rise", "cell_fall"):
        loads, row = slew_row("INVx1_ASAP7_75t_R", table, 2)
        assert loads[0] == 0.18
        slopes.append((row[1] - row[0]) / (loads[1] - loads[0]))
    assert found.effective_ff < 0.18
    assert found.drive_kohm == pytest.approx(sum(slopes) / 2, rel=1e-6)


def test_a_driver_state_that_the_cell_file_lacks_fails(tmp_path):
    from oswirepath.cells.arcs import ArcState
    state = ArcState("Y", "A", (("B", 0),), "negative_unate")
    with pytest.raises(BoundaryError, match="0 timing groups"):
        elmore.driver_tables(LIBRARY, "NAND2xp33_ASAP7_75t_R", state)


def test_an_effective_capacitance_that_does_not_settle_fails(kit, monkeypatch):
    key = StudyKey("R", "INVx1", "NAND2xp33", "B", "m2m3", "rho4")
    predict = elmore.predictor(key, LIBRARY, wires.read_rc(kit.setrc), kit)
    monkeypatch.setattr(elmore, "CEFF_ROUNDS", 1)
    with pytest.raises(BoundaryError, match="did not settle in 1 rounds"):
        predict.at(100.0)


def test_an_unknown_model_fails(kit):
    key = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho4")
    with pytest.raises(BoundaryError, match="unknown model"):
        elmore.predictor(key, LIBRARY, wires.read_rc(kit.setrc), kit).gap(10.0, "nokit")


def test_a_node_that_never_crosses_fails():
    response = StageResponse(2.0, 30.0, 5.0, 0.0, 0.0, 4.0)
    response.weights["pin"] = [0.0 for _ in response.rates]
    with pytest.raises(BoundaryError, match="no bound found for the pin node's 0.5 crossing"):
        response.crossing_ps("pin")
