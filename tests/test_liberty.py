from dataclasses import replace
from pathlib import Path

import numpy
import pandas as pd
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from oswirepath.arcs import arc_states
from oswirepath.header import CellFacts, HeaderFacts

from facts import HEADER, VDD
from oswirepath.liberty import (GENERATOR, QUANTITIES, LibertyError, cell_text, default_sense_from,
                                header_text, table_arrays)

ROOT = Path(__file__).resolve().parent.parent
SLEWS = (5.0, 20.0)
LOADS = (0.36, 0.72)

FUNCTIONS = {
    "INVx1_ASAP7_75t_R": (("A",), "!A"),
    "NAND2xp33_ASAP7_75t_SL": (("A", "B"), "(!A) + (!B)"),
    "XOR2xp5_ASAP7_75t_L": (("A", "B"), "(A * !B) + (!A * B)"),
}


# Two states whose tables cross, so each wins at some point.
CROSSING = (numpy.array([[1.0, 4.0], [6.0, 2.0]]), numpy.array([[3.0, 2.0], [5.0, 7.0]]))


def facts(cell: str) -> CellFacts:
    inputs, function = FUNCTIONS[cell]
    return CellFacts(name=cell, inputs=inputs, outputs=("Y",), functions={"Y": function}, slews=SLEWS, loads=LOADS)


def table(state_index: int, quantity: str) -> numpy.ndarray:
    return CROSSING[state_index % 2] + 10 * QUANTITIES.index(quantity)


def measure_frame(cell: str, loads_of=lambda state: LOADS) -> pd.DataFrame:
    rows = []
    for index, state in enumerate(arc_states(FUNCTIONS[cell][1], "Y")):
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(loads_of(state)):
                rows.append({"cell": cell, "output": "Y", "pin": state.pin, "when": state.when,
                             "sdf_cond": state.sdf_cond, "sense": state.sense, "slew_ps": slew, "load_ff": load,
                             **{q: table(index, q)[row, column] for q in QUANTITIES}, "hold_ps": 100.0})
    return pd.DataFrame(rows)


def pincap_frame(cell: str) -> pd.DataFrame:
    return pd.DataFrame([{"pin": pin, "when": "", "rise_capacitance": 0.35, "fall_capacitance": 0.34}
                         for pin in FUNCTIONS[cell][0]])


def parse_cell(text: str):
    library = parse_liberty("library (check) {\n" + text + "}\n")
    [cell] = library.get_groups("cell")
    return cell


def plain(value) -> str:
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def timings(cell, pin: str) -> list:
    output = cell.get_groups("pin", "Y")[0]
    return [group for group in output.get_groups("timing") if plain(group.get_attribute("related_pin")) == pin]


# tables from measurement rows

def test_table_arrays_fills_grid_in_any_row_order():
    frame = measure_frame("INVx1_ASAP7_75t_R").sample(frac=1.0, random_state=3)
    slews, loads, tables = table_arrays(frame, "Y", "A", "")
    assert (slews, loads) == (list(SLEWS), list(LOADS))
    for quantity in QUANTITIES:
        assert tables[quantity].tolist() == table(0, quantity).tolist()


def test_table_arrays_missing_point_fails():
    frame = measure_frame("INVx1_ASAP7_75t_R").drop(index=2)
    with pytest.raises(LibertyError, match="A->Y"):
        table_arrays(frame, "Y", "A", "")


def test_table_arrays_duplicate_point_fails():
    frame = measure_frame("INVx1_ASAP7_75t_R")
    frame = pd.concat([frame, frame.iloc[[1]]], ignore_index=True)
    with pytest.raises(LibertyError, match="A->Y"):
        table_arrays(frame, "Y", "A", "")


def test_table_arrays_duplicate_in_place_of_missing_fails():
    frame = measure_frame("INVx1_ASAP7_75t_R")
    frame = pd.concat([frame.drop(index=2), frame.iloc[[1]]], ignore_index=True)
    with pytest.raises(LibertyError, match="A->Y"):
        table_arrays(frame, "Y", "A", "")


def test_table_arrays_nan_fails():
    frame = measure_frame("INVx1_ASAP7_75t_R")
    frame.loc[3, "fall_transition"] = float("nan")
    with pytest.raises(LibertyError, match="fall_transition"):
        table_arrays(frame, "Y", "A", "")


def test_table_arrays_no_rows_fails():
    with pytest.raises(LibertyError, match="when 'B'"):
        table_arrays(measure_frame("INVx1_ASAP7_75t_R"), "Y", "A", "B")


# cell groups

@pytest.mark.parametrize("order", [1, -1])
def test_default_arc_is_worst_of_states(order):
    cell = "XOR2xp5_ASAP7_75t_L"
    frame = measure_frame(cell).iloc[::order]
    groups = timings(parse_cell(cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test")), "A")

    assert len(groups) == 3
    default = groups[0]
    assert default.get_attribute("when") is None
    assert default.get_attribute("sdf_cond") is None
    assert plain(default.get_attribute("timing_sense")) == "non_unate"
    for quantity in QUANTITIES:
        largest = numpy.maximum(table(0, quantity), table(1, quantity))
        assert default.get_groups(quantity)[0].get_array("values").tolist() == largest.tolist()

    states = {plain(group.get_attribute("when")): group for group in groups[1:]}
    assert plain(states["!B"].get_attribute("sdf_cond")) == "~B"
    assert plain(states["!B"].get_attribute("timing_sense")) == "positive_unate"
    assert plain(states["B"].get_attribute("timing_sense")) == "negative_unate"


@pytest.mark.parametrize("senses, expected", [
    (["negative_unate", "negative_unate"], "negative_unate"),
    (["positive_unate", "negative_unate"], "non_unate"),
    (["negative_unate", "positive_unate"], "non_unate"),
])
def test_default_sense(senses, expected):
    assert default_sense_from(senses) == expected


def test_states_on_different_grids_fail():
    cell = "XOR2xp5_ASAP7_75t_L"
    frame = measure_frame(cell, lambda state: (0.36, 1.44) if state.when == "B" else LOADS)
    with pytest.raises(LibertyError, match="A->Y"):
        cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test")


def test_first_line_names_generator():
    cell = "INVx1_ASAP7_75t_R"
    text = cell_text(facts(cell), 0.04374, measure_frame(cell), pincap_frame(cell), "a test")
    assert text.splitlines()[0].startswith(f"/* generated by {GENERATOR} ")


def test_nand2_state_conditions():
    cell = "NAND2xp33_ASAP7_75t_SL"
    parsed = parse_cell(cell_text(facts(cell), 0.05832, measure_frame(cell), pincap_frame(cell), "a test"))
    [group] = timings(parsed, "A")
    assert plain(group.get_attribute("when")) == "B"
    assert plain(group.get_attribute("sdf_cond")) == "B"
    assert plain(group.get_attribute("timing_sense")) == "negative_unate"


def test_single_state_has_no_when():
    cell = "INVx1_ASAP7_75t_R"
    text = cell_text(facts(cell), 0.04374, measure_frame(cell), pincap_frame(cell), "a test")
    [group] = timings(parse_cell(text), "A")
    assert group.get_attribute("when") is None
    assert "when" not in text and "sdf_cond" not in text


# committed cell

def test_committed_nand2_reads_back():
    cell = parse_cell((ROOT / "lib/cells/NAND2xp33_ASAP7_75t_SL.lib").read_text())
    assert cell.args == ["NAND2xp33_ASAP7_75t_SL"]
    slews = [5, 10, 20, 40, 60, 80, 120, 160, 240, 320, 640, 1280, 2560]
    loads = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    for pin, side in (("A", "B"), ("B", "A")):
        [group] = timings(cell, pin)
        assert plain(group.get_attribute("when")) == side
        for quantity in QUANTITIES:
            lookup = group.get_groups(quantity)[0]
            assert lookup.get_array("index_1").ravel().tolist() == slews
            assert lookup.get_array("index_2").ravel().tolist() == loads
            values = lookup.get_array("values")
            assert values.shape == (13, 8)
            assert numpy.isfinite(values).all()

            # A slow ramp into a small load can make the output cross 50% first, so only slews must be positive.
            if quantity.endswith("transition"):
                assert (values > 0).all()


# library header

def header_lines(facts: HeaderFacts) -> set[str]:
    text = header_text(facts, "oswirepath_R_tt", SLEWS, LOADS)
    parse_liberty(text + "}\n")
    return {line.strip() for line in text.splitlines()}


def test_header_holds_kit_facts():
    lines = header_lines(HEADER)
    for line in ['time_unit : "1ps";', "capacitive_load_unit (1,ff);", 'voltage_unit : "1V";',
                 'current_unit : "1mA";', 'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1pW";',
                 "slew_derate_from_library : 1;", "operating_conditions (PVT_0P7V_25C) {",
                 "default_operating_conditions : PVT_0P7V_25C;", "process : 1;", "temperature : 25;",
                 "voltage : 0.7;", "voltage_map (VDD, 0.7);", "voltage_map (VSS, 0);",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                 "slew_lower_threshold_pct_rise : 10;", "slew_upper_threshold_pct_fall : 90;"]:
        assert line in lines


def test_header_keeps_each_threshold_apart():
    names = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"]
    distinct = replace(HEADER, **{name: 41.0 + index for index, name in enumerate(names)})
    lines = header_lines(distinct)
    for index, name in enumerate(names):
        assert f"{name} : {41 + index};" in lines


# reading a characterisation folder

def test_read_measures_of_a_run(tmp_path):
    from oswirepath.cli import read_measures

    (tmp_path / "measure.csv").write_text(
        "cell,output,pin,when,sdf_cond,sense,slew_ps,load_ff,cell_rise,cell_fall,rise_transition,fall_transition\n"
        "INVx1_ASAP7_75t_R,Y,A,,,negative_unate,5,0.36,5.2,4.7,5.7,4.5\n")
    (tmp_path / "pincap.csv").write_text("cell,pin,output,when,rise_capacitance,fall_capacitance\n"
                                          "INVx1_ASAP7_75t_R,A,Y,,0.62,0.61\n")
    measures, pincaps = read_measures(tmp_path)
    assert measures["when"].tolist() == [""] and pincaps["rise_capacitance"].tolist() == [0.62]


@pytest.mark.parametrize("measure, pincap", [
    (None, "pin,when,rise_capacitance,fall_capacitance\nA,,0.6,0.6\n"),
    ("", "pin,when,rise_capacitance,fall_capacitance\nA,,0.6,0.6\n"),
    ("output,pin\nY,A\n", "pin,when,rise_capacitance,fall_capacitance\nA,,0.6,0.6\n"),
    ("cell,output,pin,when,sdf_cond,sense,slew_ps,load_ff,cell_rise,cell_fall,rise_transition,fall_transition\n",
     "pin,when,rise_capacitance,fall_capacitance\nA,,0.6,0.6\n"),
    ("cell,output,pin,when,sdf_cond,sense,slew_ps,load_ff,cell_rise,cell_fall,rise_transition,fall_transition\n"
     "C,Y,A,,,negative_unate,5,0.36,5.2,4.7,5.7,4.5\n", ""),
], ids=["no measure.csv", "empty measure.csv", "columns missing", "no rows", "empty pincap.csv"])
def test_read_measures_bad_folder_fails(tmp_path, measure, pincap):
    from oswirepath.cli import read_measures

    if measure is not None:
        (tmp_path / "measure.csv").write_text(measure)
    (tmp_path / "pincap.csv").write_text(pincap)
    with pytest.raises(LibertyError, match=r"\.csv"):
        read_measures(tmp_path)
