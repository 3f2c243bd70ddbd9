from dataclasses import replace
from pathlib import Path

import numpy
import pandas as pd
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from oswirepath.cells import pincap
from oswirepath.cells.arcs import arc_states
from oswirepath.cells.header import CellFacts, HeaderFacts

from facts import HEADER, VDD
from oswirepath.cells.liberty import (GENERATOR, QUANTITIES, LibertyError, cell_text, default_sense_from,
                                header_text, input_pin_text, pin_figures, splice_pairs, splice_pins, table_arrays, template_name,
                                templates_of)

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


FIGURE_VALUES = {"rise_full": 0.35, "fall_full": 0.34, "rise_delay": 0.27, "fall_delay": 0.28,
                 "rise_slew": 0.33, "fall_slew": 0.30}


def pincap_frame(cell: str) -> pd.DataFrame:
    return pd.DataFrame([{"pin": pin, "when": "", **FIGURE_VALUES} for pin in FUNCTIONS[cell][0]])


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

    # the default arc follows its states, for the SDF round trip through OpenSTA
    assert len(groups) == 3
    default = groups[-1]
    assert default.get_attribute("when") is None
    assert default.get_attribute("sdf_cond") is None
    assert plain(default.get_attribute("timing_sense")) == "non_unate"
    for quantity in QUANTITIES:
        largest = numpy.maximum(table(0, quantity), table(1, quantity))
        assert default.get_groups(quantity)[0].get_array("values").tolist() == largest.tolist()

    states = {plain(group.get_attribute("when")): group for group in groups[:-1]}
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
    from oswirepath.cells.header import read_grids

    path = ROOT / "lib/cells/NAND2xp33_ASAP7_75t_SL.lib"
    cell = parse_cell(path.read_text())
    assert cell.args == ["NAND2xp33_ASAP7_75t_SL"]
    grids = read_grids(path, "NAND2xp33_ASAP7_75t_SL")
    assert set(grids) == {("Y", "A"), ("Y", "B")}

    # the interval check only adds points to the starting grid
    slews = {5, 10, 20, 40, 60, 80, 120, 160, 240, 320, 640, 1280, 2560}
    loads = {0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}
    for pin, side in (("A", "B"), ("B", "A")):
        index_1, index_2 = grids[("Y", pin)]
        assert slews <= set(index_1) and loads <= set(index_2)
        assert len(index_1) <= 20 and len(index_2) <= 20
        [group] = timings(cell, pin)
        assert plain(group.get_attribute("when")) == side
        for quantity in QUANTITIES:
            values = group.get_groups(quantity)[0].get_array("values")
            assert values.shape == (len(index_1), len(index_2))
            assert numpy.isfinite(values).all()

            # A slow ramp into a small load can make the output cross 50% first, so only slews must be positive.
            if quantity.endswith("transition"):
                assert (values > 0).all()


# library header

def header_lines(facts: HeaderFacts) -> set[str]:
    text = header_text(facts, "oswirepath_R_tt", {template_name(len(SLEWS), len(LOADS)): (SLEWS, LOADS)})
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
    (tmp_path / "pincap.csv").write_text(f"cell,pin,output,when,{FIGURE_HEAD}\n"
                                          "INVx1_ASAP7_75t_R,A,Y,,0.62,0.61,0.45,0.45,0.6,0.59\n")
    measures, pincaps = read_measures(tmp_path)
    assert measures["when"].tolist() == [""] and pincaps["rise_full"].tolist() == [0.62]


FIGURE_HEAD = "rise_full,fall_full,rise_delay,fall_delay,rise_slew,fall_slew"
GOOD_PINCAP = f"pin,when,{FIGURE_HEAD}\nA,,0.6,0.6,0.45,0.45,0.6,0.59\n"
GOOD_MEASURE = ("cell,output,pin,when,sdf_cond,sense,slew_ps,load_ff,cell_rise,cell_fall,rise_transition,"
                "fall_transition\nC,Y,A,,,negative_unate,5,0.36,5.2,4.7,5.7,4.5\n")


@pytest.mark.parametrize("measure, pincap", [
    (None, GOOD_PINCAP),
    ("", GOOD_PINCAP),
    ("output,pin\nY,A\n", GOOD_PINCAP),
    ("cell,output,pin,when,sdf_cond,sense,slew_ps,load_ff,cell_rise,cell_fall,rise_transition,fall_transition\n",
     GOOD_PINCAP),
    (GOOD_MEASURE, ""),
    (GOOD_MEASURE, "pin,when,rise_full,fall_full,rise_delay,fall_delay\nA,,0.6,0.6,0.45,0.45\n"),
], ids=["no measure.csv", "empty measure.csv", "columns missing", "no rows", "empty pincap.csv",
        "a figure missing"])
def test_read_measures_bad_folder_fails(tmp_path, measure, pincap):
    from oswirepath.cli import read_measures

    if measure is not None:
        (tmp_path / "measure.csv").write_text(measure)
    (tmp_path / "pincap.csv").write_text(pincap)
    with pytest.raises(LibertyError, match=r"\.csv"):
        read_measures(tmp_path)


# measured states against the function

def with_state(cell: str, old_when: str, **changes) -> pd.DataFrame:
    frame = measure_frame(cell)
    rows = frame["when"] == old_when
    for column, value in changes.items():
        frame.loc[rows, column] = value
    return frame


@pytest.mark.parametrize("cell, old_when, changes, problem", [
    ("NAND2xp33_ASAP7_75t_SL", "B", {"when": "!B", "sdf_cond": "~B"}, "does not change"),
    ("XOR2xp5_ASAP7_75t_L", "B", {"when": "B *", "sdf_cond": "B"}, "name missing"),
    ("XOR2xp5_ASAP7_75t_L", "B", {"when": "B + C", "sdf_cond": "B"}, "not allowed"),
    ("XOR2xp5_ASAP7_75t_L", "B", {"when": "A", "sdf_cond": "A"}, "not an input"),
    ("XOR2xp5_ASAP7_75t_L", "B", {"sense": "positive_unate"}, "measured as positive_unate"),
    ("XOR2xp5_ASAP7_75t_L", "!B", {"sdf_cond": "!B"}, "sdf_cond"),
], ids=["not sensitising", "garbled when", "or in when", "pin in its own when", "wrong sense", "wrong sdf_cond"])
def test_bad_state_fails(cell, old_when, changes, problem):
    frame = with_state(cell, old_when, **changes)
    with pytest.raises(LibertyError, match=problem):
        cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test")


def test_missing_state_fails():
    cell = "XOR2xp5_ASAP7_75t_L"
    frame = measure_frame(cell)
    frame = frame[~((frame["pin"] == "A") & (frame["when"] == "!B"))]
    with pytest.raises(LibertyError, match="no measurements for the states !B"):
        cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test")


# committed grids

def test_committed_grids_read_back(tmp_path):
    from oswirepath.cells.header import read_grids

    cell = "XOR2xp5_ASAP7_75t_L"
    frame = measure_frame(cell, lambda state: (0.36, 0.9) if state.pin == "A" else LOADS)
    path = tmp_path / f"{cell}.lib"
    path.write_text(cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test"))
    assert read_grids(path, cell) == {("Y", "A"): (SLEWS, (0.36, 0.9)), ("Y", "B"): (SLEWS, LOADS)}


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace('index_2 ("0.36, 0.72")', 'index_2 ("0.36, 0.9")', 1), "another index"),
    (lambda text: text.replace('index_1 ("5, 20")', 'index_1 ("20, 5")', 1), "garbled"),
    (lambda text: text.replace("cell (XOR2xp5_ASAP7_75t_L)", "cell (XOR2xp5_ASAP7_75t_R)"), "0 cell groups"),
    (lambda text: text[: len(text) // 2], "does not parse"),
], ids=["index differs in a pin pair", "index not increasing", "other cell", "cut short"])
def test_bad_committed_grid_fails(tmp_path, change, problem):
    from oswirepath.cells.header import HeaderError, read_grids

    cell = "XOR2xp5_ASAP7_75t_L"
    path = tmp_path / f"{cell}.lib"
    path.write_text(change(cell_text(facts(cell), 0.0875, measure_frame(cell), pincap_frame(cell), "a test")))
    with pytest.raises(HeaderError, match=problem):
        read_grids(path, cell)


def test_missing_committed_grid_fails(tmp_path):
    from oswirepath.cells.header import HeaderError, read_grids

    with pytest.raises(HeaderError, match="cannot read"):
        read_grids(tmp_path / "none.lib", "INVx1_ASAP7_75t_R")


# interval-check results

INTERVAL_HEADER = "output,pin,when,quantity,round,slew_ps,load_ff,table_ps,ngspice_ps,error_ps,ratio,final\n"


@pytest.mark.parametrize("ratio, final, missed", [
    (1.0, True, False), (1.001, True, True), (1.5, False, False)])
def test_interval_miss_just_past_the_bound(tmp_path, ratio, final, missed):
    from oswirepath.cli import interval_misses

    (tmp_path / "interval.csv").write_text(
        INTERVAL_HEADER + f"Y,A,B,cell_fall,2,1920,34.56,105.0,100.0,5.0,0.5,True\n"
        f"Y,A,!B,cell_rise,2,1920,34.56,94.9,100.0,-5.1,{ratio},{final}\n")
    misses = interval_misses(tmp_path)
    if missed:
        assert misses == ["cell_rise A->Y when !B at slew 1920 ps load 34.56 fF: table 94.9 ps, "
                          "ngspice 100 ps, 1.001 times the bound"]
    else:
        assert misses == []


def test_interval_miss_near_zero_delay(tmp_path):
    from oswirepath.cli import interval_misses

    (tmp_path / "interval.csv").write_text(
        INTERVAL_HEADER + "Y,A,default,cell_fall,1,2240,0.54,2.3,0,2.3,1.15,True\n")
    assert interval_misses(tmp_path) == ["cell_fall A->Y when default at slew 2240 ps load 0.54 fF: "
                                         "table 2.3 ps, ngspice 0 ps, 1.150 times the bound"]


def test_interval_without_rows_passes(tmp_path):
    from oswirepath.cli import interval_misses

    (tmp_path / "interval.csv").write_text(INTERVAL_HEADER)
    assert interval_misses(tmp_path) == []


@pytest.mark.parametrize("text", [None, "", "output,pin\nY,A\n",
                                  INTERVAL_HEADER + "Y,A,B,cell_fall,2,1920,34.56,105,100,5,high,True\n",
                                  INTERVAL_HEADER + "Y,A,B,cell_fall,2,1920,34.56,105,100,5,0.5,maybe\n"],
                         ids=["missing", "empty", "columns missing", "garbled ratio", "garbled flag"])
def test_bad_interval_results_fail(tmp_path, text):
    from oswirepath.cli import interval_misses

    if text is not None:
        (tmp_path / "interval.csv").write_text(text)
    with pytest.raises(LibertyError, match="interval.csv"):
        interval_misses(tmp_path)


# lookup templates

def test_each_table_names_a_template_of_its_shape():
    cell = "XOR2xp5_ASAP7_75t_L"
    frame = measure_frame(cell)
    frame = frame[~((frame["pin"] == "B") & (frame["load_ff"] == 0.72))]
    text = cell_text(facts(cell), 0.0875, frame, pincap_frame(cell), "a test")
    templates = templates_of([text])
    assert templates == {template_name(2, 1): (SLEWS, (0.36,)), template_name(2, 2): (SLEWS, LOADS)}

    # the header and the cell read together as one library
    library = header_text(HEADER, "oswirepath_L_tt", templates) + text + "}\n"
    parse_liberty(library)


def test_template_index_of_another_length_fails():
    text = 'cell_rise (oswirepath_delay_2x3) {\n index_1 ("5, 20");\n index_2 ("0.36, 0.72");\n'
    with pytest.raises(LibertyError, match="2 x 2 index"):
        templates_of([text])


def test_cells_without_templates_fail():
    with pytest.raises(LibertyError, match="no table names"):
        templates_of(["cell (X) { }"])
# pin capacitance

FIGURE_COLUMNS = ["rise_full", "fall_full", "rise_delay", "fall_delay", "rise_slew", "fall_slew"]


def pin_rows(rows) -> pd.DataFrame:
    """Rows of (pin, when, rise, fall); every figure takes the same values, scaled apart."""
    frame = []
    for pin, when, rise, fall in rows:
        frame.append({"pin": pin, "when": when,
                      "rise_full": rise, "fall_full": fall, "rise_delay": rise * 0.7, "fall_delay": fall * 0.75,
                      "rise_slew": rise * 0.9, "fall_slew": fall * 0.95})
    return pd.DataFrame(frame, columns=["pin", "when"] + FIGURE_COLUMNS)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_figures_take_largest_state(order):
    states = [("A", "!B", 0.31, 0.42), ("A", "B", 0.37, 0.29)][::order]
    figures = pin_figures(pin_rows(states + [("B", "A", 0.9, 0.8)]), "A")
    assert figures["full"] == (0.37, 0.42)
    assert figures["delay"] == (pytest.approx(0.37 * 0.7), pytest.approx(0.42 * 0.75))
    assert figures["slew"] == (pytest.approx(0.37 * 0.9), pytest.approx(0.42 * 0.95))


@pytest.mark.parametrize("rows", [
    [("B", "A", 0.3, 0.3)],
    [("A", "!B", 0.31, float("nan")), ("A", "B", 0.37, 0.29)],
    [("A", "!B", 0.31, 0.42), ("A", "B", 0.0, 0.29)],
    [("A", "!B", 0.31, -0.42), ("A", "B", 0.37, 0.29)],
], ids=["no rows", "nan", "zero", "negative"])
def test_pin_figures_bad_values_fail(rows):
    with pytest.raises(LibertyError, match="A"):
        pin_figures(pin_rows(rows), "A")


def test_pin_figures_empty_frame_fails():
    with pytest.raises(LibertyError, match="A"):
        pin_figures(pd.DataFrame(), "A")


def test_pin_figures_missing_figure_fails():
    with pytest.raises(LibertyError, match="rise_slew"):
        pin_figures(pin_rows([("A", "", 0.3, 0.3)]).drop(columns=["rise_slew"]), "A")


FIGURES_OF_A = {"full": (0.615, 0.614), "delay": (0.449, 0.454), "slew": (0.628, 0.596)}


@pytest.mark.parametrize("written, rise, fall, ranges", [
    ("full", 0.615, 0.614, ("(0.449, 0.615)", "(0.454, 0.614)")),
    ("delay", 0.449, 0.454, ("(0.449, 0.449)", "(0.454, 0.454)")),
    ("slew", 0.628, 0.596, ("(0.449, 0.628)", "(0.454, 0.596)")),
])
def test_input_pin_writes_the_chosen_figure_with_a_range_up_to_it(written, rise, fall, ranges):
    text = "\n".join(input_pin_text("A", FIGURES_OF_A, written))
    [group] = parse_cell("  cell (X) {\n" + text + "\n  }\n").get_groups("pin")
    assert float(group["rise_capacitance"]) == rise
    assert float(group["fall_capacitance"]) == fall
    assert float(group["capacitance"]) == max(rise, fall)
    assert f"rise_capacitance_range {ranges[0]};" in text
    assert f"fall_capacitance_range {ranges[1]};" in text
    assert "full 0.615 0.614, delay 0.449 0.454, slew 0.628 0.596" in text


def test_input_pin_unknown_figure_fails():
    with pytest.raises(LibertyError, match="nofigure"):
        input_pin_text("A", FIGURES_OF_A, "nofigure")


def test_input_pin_follows_the_written_figure(monkeypatch):
    from oswirepath.cells import pincap
    monkeypatch.setattr(pincap, "WRITTEN_FIGURE", "delay")
    assert "      rise_capacitance : 0.449;" in input_pin_text("A", FIGURES_OF_A)


# one pin pair written again into a committed file

XOR = "XOR2xp5_ASAP7_75t_L"


def committed_xor() -> str:
    return cell_text(facts(XOR), 0.0875, measure_frame(XOR), pincap_frame(XOR), "a test", check="interval check: x")


def rerun_of(pin: str, scale: float = 2.0) -> pd.DataFrame:
    frame = measure_frame(XOR)
    frame = frame[frame["pin"] == pin].copy()
    for quantity in QUANTITIES:
        frame[quantity] = frame[quantity] * scale
    return frame


def test_splice_rewrites_only_the_named_pair():
    committed = committed_xor()
    spliced = splice_pairs(committed, facts(XOR), rerun_of("B"), "lib/cells/X.lib", "a rerun")
    assert spliced.splitlines()[0] == f"/* generated by {GENERATOR} from lib/cells/X.lib, with B->Y from a rerun */"
    assert spliced.splitlines()[1:3] == committed.splitlines()[1:3]
    before, after = parse_cell(committed), parse_cell(spliced)

    # pin A's groups and every pin group stay as committed, B's carry the new values
    assert [str(g) for g in timings(after, "A")] == [str(g) for g in timings(before, "A")]
    assert [str(g) for g in after.get_groups("pin", "A")] == [str(g) for g in before.get_groups("pin", "A")]
    for old, new in zip(timings(before, "B"), timings(after, "B")):
        assert plain(old.get_attribute("when", "")) == plain(new.get_attribute("when", ""))
        old_values = numpy.array(old.get_groups("cell_rise")[0].get_array("values"))
        new_values = numpy.array(new.get_groups("cell_rise")[0].get_array("values"))
        assert new_values == pytest.approx(2.0 * old_values)
    assert len(timings(after, "B")) == 3


def test_splice_of_the_committed_values_gives_the_committed_file_back():
    committed = committed_xor()
    spliced = splice_pairs(committed, facts(XOR), rerun_of("A", 1.0), "c.lib", "a rerun")
    assert spliced.splitlines()[1:] == committed.splitlines()[1:]


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("generated by", "written by", 1), "not a cell file"),
    (lambda text: text.replace('related_pin : "B"', 'related_pin : "C"'), "no timing group of B->Y"),
    (lambda text: text.replace("    pin (Y) {", "    pin (Z) {"), r"no pin \(Y\)"),
    (lambda text: text.rstrip().rsplit("\n", 2)[0] + "\n", "not closed"),
], ids=["foreign file", "pair missing", "output missing", "truncated"])
def test_splice_into_a_garbled_committed_file_fails(change, match):
    with pytest.raises(LibertyError, match=match):
        splice_pairs(change(committed_xor()), facts(XOR), rerun_of("B"), "c.lib", "a rerun")


def test_splice_of_pair_groups_apart_fails():
    committed = committed_xor()
    lines = committed.splitlines()
    # move pin A's first group behind pin B's groups
    start = lines.index("      timing () {")
    end = lines.index("      }", start) + 1
    closing = len(lines) - 2
    moved = lines[:start] + lines[end:closing] + lines[start:end] + lines[closing:]
    with pytest.raises(LibertyError, match="not together"):
        splice_pairs("\n".join(moved) + "\n", facts(XOR), rerun_of("A"), "c.lib", "a rerun")


def test_splice_with_a_state_missing_fails():
    frame = rerun_of("B")
    frame = frame[frame["when"] != frame["when"].iloc[0]]
    with pytest.raises(LibertyError, match="no measurements for the states"):
        splice_pairs(committed_xor(), facts(XOR), frame, "c.lib", "a rerun")


def test_splice_with_no_measurements_fails():
    with pytest.raises(LibertyError, match="no measurements"):
        splice_pairs(committed_xor(), facts(XOR), rerun_of("B").iloc[0:0], "c.lib", "a rerun")


# input pin groups written again from a pin run

def test_splice_pins_rewrites_only_the_input_pins():
    committed = committed_xor()
    rerun = pin_rows([("A", "B", 0.5, 0.45), ("A", "!B", 0.4, 0.49), ("B", "A", 0.6, 0.61), ("B", "!A", 0.3, 0.3)])
    spliced = splice_pins(committed, facts(XOR), rerun, "lib/cells/X.lib", "a pin run")
    assert spliced.splitlines()[0] == (f"/* generated by {GENERATOR} from lib/cells/X.lib, "
                                       "with pin capacitances from a pin run */")
    before, after = parse_cell(committed), parse_cell(spliced)
    assert [str(g) for g in after.get_groups("pin", "Y")] == [str(g) for g in before.get_groups("pin", "Y")]
    [pin_a] = after.get_groups("pin", "A")
    [pin_b] = after.get_groups("pin", "B")
    for group, pin in ((pin_a, "A"), (pin_b, "B")):
        written = pin_figures(rerun, pin)[pincap.WRITTEN_FIGURE]
        assert (float(group["rise_capacitance"]), float(group["fall_capacitance"])) == pytest.approx(written)
    assert pin_figures(rerun, "A")["full"] == (0.5, 0.49)


def test_splice_pins_of_the_committed_values_gives_the_committed_file_back():
    committed = committed_xor()
    spliced = splice_pins(committed, facts(XOR), pincap_frame(XOR), "c.lib", "a pin run")
    assert spliced.splitlines()[1:] == committed.splitlines()[1:]


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("generated by", "written by", 1), "not a cell file"),
    (lambda text: text.replace("    pin (B) {", "    pin (C) {"), r"no closed pin \(B\)"),
    (lambda text: text.replace("direction : input", "direction : output"), "not an input"),
], ids=["foreign file", "pin missing", "not an input"])
def test_splice_pins_into_a_garbled_committed_file_fails(change, match):
    with pytest.raises(LibertyError, match=match):
        splice_pins(change(committed_xor()), facts(XOR), pincap_frame(XOR), "c.lib", "a pin run")


def test_splice_pins_with_a_pin_unmeasured_fails():
    with pytest.raises(LibertyError, match="no pin capacitance measured for B"):
        splice_pins(committed_xor(), facts(XOR), pincap_frame(XOR).iloc[0:1], "c.lib", "a pin run")
