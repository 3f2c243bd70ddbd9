import math
from pathlib import Path

import pandas as pd
import pytest

from oswirepath import cli
from oswirepath.cells import kit as kitmod
from oswirepath.cells.header import read_cell
from oswirepath.cells.pinstudy import StudyKey
from oswirepath.study import boundary, crossing as crossing_module
from oswirepath.study.boundary import BoundaryError
from oswirepath.study.crossing import ABOVE, BELOW, INSIDE

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "cells"
LENGTHS = (1.0, 10.0, 100.0, 1000.0)


# lengths

def test_sixteen_lengths_from_three_pitches_to_a_millimetre():
    lengths = boundary.LENGTHS_UM
    assert len(lengths) == 16
    assert (lengths[0], lengths[-1]) == (0.162, 1000.0)
    ratios = [later / earlier for earlier, later in zip(lengths, lengths[1:])]
    assert max(ratios) / min(ratios) < 1.001


# the crossing

def boundary_crossing(lengths, gate, wire):
    return crossing_module.find_crossing(lengths, gate, wire)


def crossing(gaps, gate=(10.0, 10.0, 10.0, 10.0), lengths=LENGTHS):
    """Wire delays that lie the given gaps above a gate delay."""
    return crossing_module.find_crossing(lengths, gate, [g + gap for g, gap in zip(gate, gaps)])


def test_crossing_of_a_power_law_is_exact():
    # a wire delay that grows as the square of length reaches a steady 10 ps at 30 um
    lengths = (1.0, 10.0, 100.0, 1000.0)
    found = boundary_crossing(lengths, [10.0] * 4, [10.0 * (length / 30.0) ** 2 for length in lengths])
    assert found.place == INSIDE
    assert found.length_um == pytest.approx(30.0, rel=1e-12)


def test_crossing_with_no_positive_wire_delay_below_takes_the_gap():
    found = boundary_crossing((1.0, 10.0), (5.0, 5.0), (-1.0, 7.0))
    assert found.length_um == pytest.approx(10 ** 0.75, rel=1e-12)


def test_crossing_just_inside_the_last_interval():
    found = crossing((-9.0, -6.0, -3.0, 0.001))
    share = math.log(0.7) / (math.log(0.7) - math.log(10.001 / 10.0))
    assert found.place == INSIDE
    assert found.length_um == pytest.approx(100.0 * 10 ** share, rel=1e-12)
    assert found.length_um < 1000.0


def test_crossing_just_past_the_range_is_above_with_both_end_values():
    found = crossing((-9.0, -6.0, -3.0, -0.001), gate=(5.0, 6.0, 7.0, 8.0))
    assert found.place == ABOVE
    assert found.length_um is None
    assert found.shortest == (1.0, 5.0, -4.0)
    assert found.longest == (1000.0, 8.0, pytest.approx(7.999))


def test_wire_at_the_gate_delay_on_the_shortest_length_is_below():
    found = crossing((0.0, 1.0, 2.0, 3.0))
    assert (found.place, found.length_um) == (BELOW, None)


def test_crossing_just_inside_the_first_interval():
    found = crossing((-1e-6, 5.0, 6.0, 7.0))
    assert found.place == INSIDE
    assert found.length_um == pytest.approx(1.0, rel=1e-5)
    assert found.length_um > 1.0


@pytest.mark.parametrize("gaps, low", [((-3.0, 1.0, -2.0, 30.0), 1.0), ((-30.0, -2.0, 1.0, -3.0), 10.0),
                                       ((-3.0, 30.0, -2.0, 1.0), 1.0), ((-1.0, -2.0, 3.0, -30.0), 10.0)],
                         ids=["first small second large", "first large dip after",
                              "first large second small", "first small dip after"])
def test_the_first_crossing_from_below_wins(gaps, low):
    found = crossing(gaps)
    assert found.place == INSIDE
    assert low < found.length_um < low * 10


@pytest.mark.parametrize("lengths, gate, wire, match", [
    ((1.0, 10.0), (1.0,), (1.0, 2.0), "lengths"),
    ((1.0,), (1.0,), (2.0,), "lengths"),
    ((1.0, 10.0), (1.0, math.nan), (1.0, 2.0), "not finite"),
    ((10.0, 1.0), (1.0, 1.0), (0.0, 2.0), "positive and rising"),
    ((0.0, 1.0), (1.0, 1.0), (0.0, 2.0), "positive and rising"),
], ids=["short gate", "one length", "missing delay", "falling lengths", "zero length"])
def test_garbled_crossing_input_fails(lengths, gate, wire, match):
    with pytest.raises(BoundaryError, match=match):
        crossing_module.find_crossing(lengths, gate, wire)


# bench rows

def run_rows(key: StudyKey, lengths=LENGTHS, edges=("rise", "fall"), gate=10.0, wire=1.0) -> pd.DataFrame:
    rows = [{"key": key.name, "flavour": key.flavour, "driver": key.driver, "arc": "A->Y", "receiver": key.receiver,
             "pin": key.pin, "output": "Y", "when": "A", "load_ff": 0.18, "group": key.group, "scenario": key.scenario,
             "length_um": length, "driver_edge": edge, "gate_ps": gate + (1.0 if edge == "fall" else 0.0),
             "wire_ps": wire * length, "driver_slew_ps": 8.0, "pin_slew_ps": 9.0}
            for length in lengths for edge in edges]
    return pd.DataFrame(rows, columns=list(boundary.RUN_COLUMNS))


KEY = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho4")


def test_run_rows_read_back_and_average_the_edges(tmp_path):
    path = tmp_path / "result.csv"
    run_rows(KEY).to_csv(path, index=False)
    means = crossing_module.mean_delays(crossing_module.read_run(path, LENGTHS), KEY.name)
    assert list(means["length_um"]) == list(LENGTHS)
    assert list(means["gate_ps"]) == [10.5] * 4
    assert list(means["wire_ps"]) == list(LENGTHS)


def test_key_with_no_result_fails(tmp_path):
    with pytest.raises(BoundaryError, match="cannot be read"):
        crossing_module.read_run(tmp_path / "result.csv", LENGTHS)


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace(",10.0,", ",10.O,", 1), "garbled or missing gate_ps"),
    (lambda text: text.replace(",8.0,", ",,", 1), "garbled or missing driver_slew_ps"),
    (lambda text: text.replace("wire_ps", "wires_ps"), "columns"),
    (lambda text: text.splitlines()[0] + "\n", "no rows"),
    (lambda text: text.replace("rise", "up", 1), "neither rise nor fall"),
], ids=["garbled delay", "missing slew", "renamed column", "header alone", "garbled edge"])
def test_garbled_run_rows_fail(tmp_path, change, match):
    path = tmp_path / "result.csv"
    run_rows(KEY).to_csv(path, index=False)
    path.write_text(change(path.read_text()))
    with pytest.raises(BoundaryError, match=match):
        crossing_module.read_run(path, LENGTHS)


def test_a_length_with_one_edge_fails(tmp_path):
    rows = run_rows(KEY)
    rows = rows[~((rows["length_um"] == 100.0) & (rows["driver_edge"] == "fall"))]
    with pytest.raises(BoundaryError, match="not exactly one rise and one fall at 100 um"):
        crossing_module.mean_delays(rows, KEY.name)
    path = tmp_path / "result.csv"
    rows.to_csv(path, index=False)
    with pytest.raises(BoundaryError, match="not exactly one rise and one fall at 100 um"):
        crossing_module.read_run(path, LENGTHS)


@pytest.mark.parametrize("lengths, match", [(LENGTHS[:3], "lacking 1000 um"), (LENGTHS + (2000.0,), "for 2000")],
                         ids=["cut short", "one more"])
def test_run_rows_of_other_lengths_fail(tmp_path, lengths, match):
    path = tmp_path / "result.csv"
    run_rows(KEY, lengths=lengths).to_csv(path, index=False)
    with pytest.raises(BoundaryError, match=match):
        crossing_module.read_run(path, LENGTHS)


def test_rows_of_two_keys_fail(tmp_path):
    other = StudyKey("R", "BUFx8", "NAND2xp33", "B", "m1", "rho4")
    path = tmp_path / "result.csv"
    pd.concat([run_rows(KEY), run_rows(other)]).to_csv(path, index=False)
    with pytest.raises(BoundaryError, match="rows of 2 keys"):
        crossing_module.read_run(path, LENGTHS)


# keys

def test_key_round_trip():
    key = StudyKey("SL", "FAx1", "FAx1", "B", "m2m3", "rho2")
    assert boundary.parse_key(key.name) == key


@pytest.mark.parametrize("text", ["R-INVx1-NAND2xp33-m1-rho4", "R-nokit-INVx1.A-m1-rho4", "R-INVx1-nokit.A-m1-rho4",
                                  "R-INVx1-INVx1.A-m1-rho6", "Q-INVx1-INVx1.A-m1-rho4", "R-INVx1-INVx1.A-m4-rho4"],
                         ids=["no pin", "not a driver", "not a path cell", "no scenario", "flavour", "group"])
def test_bad_key_fails(text):
    with pytest.raises(BoundaryError, match="boundary key"):
        boundary.parse_key(text)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_smallest_and_largest_pin_in_both_orders(order):
    pins = {("INVx1_ASAP7_75t_R", "A"): (0.45, 0.46), ("NAND2xp33_ASAP7_75t_R", "B"): (0.23, 0.27),
            ("FAx1_ASAP7_75t_R", "B"): (1.66, 1.68), ("FAx1_ASAP7_75t_L", "B"): (1.7, 1.9),
            ("NAND2xp33_ASAP7_75t_L", "A"): (0.1, 0.1)}
    pins = dict(list(pins.items())[::order])
    assert boundary.receiving_pins(pins, "R") == (("NAND2xp33_ASAP7_75t_R", "B"), ("FAx1_ASAP7_75t_R", "B"))


def test_a_tie_goes_to_the_first_name():
    pins = {("XOR2xp5_ASAP7_75t_R", "A"): (0.3, 0.3), ("AOI22xp33_ASAP7_75t_R", "B1"): (0.2, 0.3),
            ("MAJIxp5_ASAP7_75t_R", "B"): (0.8, 0.8), ("BUFx8_ASAP7_75t_R", "A"): (0.8, 0.7)}
    assert boundary.receiving_pins(pins, "R") == (("AOI22xp33_ASAP7_75t_R", "B1"), ("BUFx8_ASAP7_75t_R", "A"))


def test_one_pin_is_not_enough():
    with pytest.raises(BoundaryError, match="1 input pins written"):
        boundary.receiving_pins({("INVx1_ASAP7_75t_R", "A"): (0.45, 0.46)}, "R")


def test_committed_keys_slowest_first():
    keys = boundary.library_keys(LIBRARY)
    assert len(keys) == 3 * 7 * 2 * 2 * 5 == len({key.name for key in keys})
    assert (keys[0].group, keys[0].scenario, keys[0].receiver, keys[0].driver) == ("m2m3", "rho5", "FAx1", "FAx1")
    assert (keys[-1].group, keys[-1].scenario, keys[-1].driver) == ("m1", "rho4", "INVx1")
    assert {(key.receiver, key.pin) for key in keys} == {("NAND2xp33", "B"), ("FAx1", "B")}


def test_sample_keys_are_the_r_inverter_and_buffer_into_the_smallest_pin():
    names = [key.name for key in boundary.sample_keys(LIBRARY)]
    assert names == [f"R-{driver}-NAND2xp33.B-{group}-{scenario}" for driver in ("INVx1", "BUFx8")
                     for group in ("m1", "m2m3") for scenario in ("rho4", "rho5")]


def test_keys_make_lists_each_key_with_its_pin_run():
    text = boundary.keys_make(LIBRARY)
    lines = text.splitlines()
    assert lines[0].startswith("BOUNDARY_KEYS := R-FAx1-FAx1.B-m2m3-rho5 L-FAx1-FAx1.B-m2m3-rho5 ")
    assert lines[1] == "BOUNDARY_SAMPLE_PINS := build/pins/NAND2xp33_ASAP7_75t_R/pincap.csv"
    assert ("build/boundary/SL-INVx1-FAx1.B-m1-rho4/result.csv: build/pins/FAx1_ASAP7_75t_SL/pincap.csv "
            "lib/cells/FAx1_ASAP7_75t_SL.lib") in lines
    assert len(lines) == 2 + 420


# driving arcs

@pytest.mark.parametrize("base", list(boundary.DRIVE_ARCS))
def test_each_driving_arc_is_an_arc_state(kit, base):
    cell = kitmod.cell_name(base, "R")
    pin, output, side = boundary.DRIVE_ARCS[base]
    state = boundary.drive_state(read_cell(kit.liberty(cell), cell).functions[output], base)
    assert (state.pin, state.output, state.side_levels()) == (pin, output, side)


def test_a_side_state_in_which_the_pin_does_not_switch_fails():
    with pytest.raises(BoundaryError, match="no arc state"):
        boundary.drive_state("(A * !B)", "NAND2xp33")


@pytest.mark.parametrize("written, edge", [((0.24, 0.28), "fall"), ((0.28, 0.24), "rise"), ((0.26, 0.26), "rise")],
                         ids=["fall larger", "rise larger", "tie"])
def test_receiving_state_is_that_of_the_larger_written_edge(written, edge):
    assert boundary.larger_edge(written) == edge


@pytest.mark.ngspice
def test_committed_receiving_pin_sits_in_its_pin_run_state(kit, tmp_path):
    key = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho4")
    cell = key.receiver_cell
    cli.main(["characterize", cell, "--out", str(tmp_path / "pins" / cell), "--grid", str(LIBRARY / f"{cell}.lib"),
              "--pins-only"])
    state, load = boundary.receive_state(key, LIBRARY, tmp_path / "pins", kit)
    assert (state.pin, state.output, state.side_levels(), load) == ("B", "Y", {"A": 1}, 0.18)


def test_receiving_state_without_its_pin_run_fails(kit, tmp_path):
    with pytest.raises(Exception, match="cannot be read"):
        boundary.receive_state(KEY, LIBRARY, tmp_path, kit)


def test_a_missing_wire_measurement_fails(tmp_path):
    path = tmp_path / "result.csv"
    rows = run_rows(KEY)
    rows["wire_ps"] = rows["wire_ps"].astype(object)
    rows.loc[3, "wire_ps"] = ""
    rows.to_csv(path, index=False)
    with pytest.raises(BoundaryError, match="garbled or missing wire_ps"):
        crossing_module.read_run(path, LENGTHS)
