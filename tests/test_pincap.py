import re
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells import pincap
from oswirepath.cells.characterize import CharacterizeError
from oswirepath.cells.header import HeaderError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "lib" / "cells"
VDD = 0.7


def kit():
    try:
        return kitmod.find_kit()
    except kitmod.KitError as error:
        pytest.fail(f"the kit is needed: {error}")


def capacitor_run(folder: Path) -> pincap.PinRun:
    netlist = folder / "capacitor.sp"
    netlist.write_text(".subckt LOADCAP A VDD VSS Y\nc1 A VSS 0.6f\nr1 Y VSS 1k\n.ends\n")
    return pincap.PinRun(cell="LOADCAP", pin="A", ports=["A", "VDD", "VSS", "Y"], netlist=netlist,
                         models=None, osdi=kit().osdi, vdd=VDD, temp=25.0, loads={"Y": 0.36})


def plain_run(**fields) -> pincap.PinRun:
    return pincap.PinRun(cell="X", pin="A", ports=["A"], netlist=Path("x.sp"), models=None,
                         osdi=Path("x.osdi"), vdd=VDD, temp=25.0, **fields)


# hand check: a plain capacitor takes Q = C V over each part of the swing

@pytest.mark.ngspice
@pytest.mark.parametrize("figure", list(pincap.FIGURES))
def test_linear_capacitor_by_hand(tmp_path, figure):
    run = capacitor_run(tmp_path)
    start, end = pincap.FIGURES[figure]
    swing = (end - start) * VDD
    by_hand = 0.6e-15 * swing

    series = {edge: pincap.series_capacitance(run, edge, figure, tmp_path / "series") for edge in pincap.EDGES}
    sense = pincap.sense_capacitance(run, figure, tmp_path / "sense")
    print(f"\n0.6 fF, {figure}: {by_hand * 1e15:.4f} fC by hand over {swing:g} V; series "
          f"{series}, sense {sense} fF")
    for edge in pincap.EDGES:
        assert series[edge] * 1e-15 * swing == pytest.approx(by_hand, rel=0.002, abs=0), edge
        assert sense[edge] * 1e-15 * swing == pytest.approx(by_hand, rel=0.002, abs=0), edge


@pytest.mark.parametrize("edge, figure, crossings", [
    ("rise", "slew", ["from_rise when v(a)=0.07 td=10p rise=1", "to_rise when v(a)=0.63 td=10p rise=1"]),
    ("fall", "slew", ["from_fall when v(a)=0.63 td=10p fall=1", "to_fall when v(a)=0.07 td=10p fall=1"]),
    ("rise", "delay", ["to_rise when v(a)=0.35 td=10p rise=1"]),
    ("fall", "full", []),
])
def test_shares_count_from_the_rail_left(edge, figure, crossings):
    deck = pincap.series_deck(plain_run(), edge, figure, 100.0)
    found = [line.removeprefix("meas tran ") for line in deck.splitlines() if " when " in line]
    assert found == crossings
    charge = next(line for line in deck.splitlines() if " integ " in line)
    assert charge.endswith("to=100p" if figure == "full" else f"to=$&to_{edge}")


@pytest.mark.ngspice
def test_missed_crossing_fails(tmp_path):
    # the window is far too short for the pin to reach 90%
    with pytest.raises(CharacterizeError, match="unparsed result line"):
        pincap.series_capacitance(capacitor_run(tmp_path), "rise", "slew", tmp_path / "run", guess_ff=0.01)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterizeError, match="not on PATH"):
        pincap.series_capacitance(plain_run(), "rise", "full", tmp_path / "run")


@pytest.mark.parametrize("figure, problem", [("half", "no pin capacitance figure"), ("back", "in order")])
def test_bad_figure_fails(monkeypatch, figure, problem):
    monkeypatch.setitem(pincap.FIGURES, "back", (0.9, 0.1))
    with pytest.raises(CharacterizeError, match=problem):
        pincap.series_deck(plain_run(), "rise", figure, 100.0)


def test_unknown_edge_fails():
    with pytest.raises(CharacterizeError, match="neither rise nor fall"):
        pincap.series_deck(plain_run(), "both", "full", 100.0)


# result lines

RISE = "@ pincap rise pin 0.7 output 0 charge 4.3e-16"
FALL = "@ pincap fall pin 0 output 0.7 charge -4.3e-16"
WANTED = ("pin", "output", "charge")


@pytest.mark.parametrize("output, problem", [
    ("", "need one each"),
    (f"{RISE}\n", "need one each"),
    (f"{RISE}\n{RISE}\n{FALL}\n", "need one each"),
    (f"{RISE}\n@ pincap\n", "need one each"),
    (f"{RISE}\n@ pincap fall pin 0 output 0.7 charge\n", "unparsed"),
    (f"{RISE}\n@ pincap fall pin 0 output 0.7 charges -4.3e-16\n", "unparsed"),
    (f"{RISE}\n@ pincap fall pin 0 output 0.7 charge -4,3e-16\n", "garbled"),
    (f"{RISE}\n@ pincap fall pin 0 output 0.7 charge nan\n", "not a number"),
    (f"{RISE}\n@ pincap fall pin 0 charge -4.3e-16\n", "no output"),
])
def test_bad_result_fails(output, problem):
    with pytest.raises(CharacterizeError, match=problem):
        pincap.parse(output, "FAx1_ASAP7_75t_SL pin A", pincap.EDGES, WANTED)


def test_result_lines_read():
    values = pincap.parse(f"noise\n{FALL}\n{RISE}\n@ end\n", "x", pincap.EDGES, WANTED)
    assert values == {"rise": {"pin": 0.7, "output": 0.0, "charge": 4.3e-16},
                      "fall": {"pin": 0.0, "output": 0.7, "charge": -4.3e-16}}


# settling and sign, on made-up ngspice output

def fake_ngspice(monkeypatch, line: str):
    monkeypatch.setattr(pincap, "run_ngspice", lambda *args: f"{line}\n@ end\n")


@pytest.mark.parametrize("edge, pin, passes", [
    ("rise", 0.694, True), ("rise", 0.692, False), ("fall", 0.006, True), ("fall", 0.008, False)])
def test_pin_settle_limit(monkeypatch, tmp_path, edge, pin, passes):
    charge = 4.2e-16 if edge == "rise" else -4.2e-16
    fake_ngspice(monkeypatch, f"@ pincap {edge} pin {pin} charge {charge}")
    if passes:
        assert pincap.series_capacitance(plain_run(), edge, "full", tmp_path) == pytest.approx(0.6)
    else:
        with pytest.raises(CharacterizeError, match="pin ends at .* not settled"):
            pincap.series_capacitance(plain_run(), edge, "full", tmp_path)


@pytest.mark.parametrize("edge, sense, output, passes", [
    ("rise", "negative_unate", 0.013, True), ("rise", "negative_unate", 0.015, False),
    ("fall", "negative_unate", 0.687, True), ("fall", "negative_unate", 0.685, False),
    ("rise", "positive_unate", 0.687, True), ("rise", "positive_unate", 0.013, False)])
def test_output_settle_limit(monkeypatch, tmp_path, edge, sense, output, passes):
    pin, charge = (VDD, 4.2e-16) if edge == "rise" else (0.0, -4.2e-16)
    fake_ngspice(monkeypatch, f"@ pincap {edge} pin {pin} output {output} charge {charge}")
    run = plain_run(output="Y", sense=sense)
    if passes:
        assert pincap.series_capacitance(run, edge, "full", tmp_path) == pytest.approx(0.6)
    else:
        with pytest.raises(CharacterizeError, match="Y ends at .* not settled"):
            pincap.series_capacitance(run, edge, "full", tmp_path)


def test_output_value_missing_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "@ pincap rise pin 0.7 charge 4.2e-16")
    with pytest.raises(CharacterizeError, match="no output"):
        pincap.series_capacitance(plain_run(output="Y", sense="negative_unate"), "rise", "full", tmp_path)


@pytest.mark.parametrize("edge, pin, charge", [("rise", 0.7, -4.2e-16), ("fall", 0.0, 4.2e-16)])
def test_charge_of_the_wrong_sign_fails(monkeypatch, tmp_path, edge, pin, charge):
    fake_ngspice(monkeypatch, f"@ pincap {edge} pin {pin} charge {charge}")
    with pytest.raises(CharacterizeError, match="wrong sign"):
        pincap.series_capacitance(plain_run(), edge, "full", tmp_path)


def test_sense_reads_both_edges(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "@ pincap rise pin 0.7 charge 2.1e-16\n@ pincap fall pin 0 charge -1.4e-16")
    assert pincap.sense_capacitance(plain_run(), "slew", tmp_path) == pytest.approx({"rise": 0.375, "fall": 0.25})


def test_sense_with_one_edge_missing_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "@ pincap rise pin 0.7 charge 2.1e-16")
    with pytest.raises(CharacterizeError, match="need one each"):
        pincap.sense_capacitance(plain_run(), "full", tmp_path)


# largest over the states

def fake_measure(values: dict[str, dict[str, float]]):
    return lambda run, figure, folder: values[run.when]


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_pin_takes_the_largest_state_of_each_edge(tmp_path, order):
    runs = [plain_run(when=when) for when in order]
    values = {"a": {"rise": 0.5, "fall": 0.7}, "b": {"rise": 0.6, "fall": 0.4}}
    measured = pincap.pin_capacitance(runs, "full", tmp_path, fake_measure(values), workers=2)
    assert measured == {"rise": 0.6, "fall": 0.7}


@pytest.mark.parametrize("state", [{"rise": 0.5}, {"rise": 0.5, "fall": 0.0}, {"rise": float("nan"), "fall": 0.5}])
def test_state_without_a_positive_edge_fails(tmp_path, state):
    runs = [plain_run(when="a"), plain_run(when="b")]
    values = {"a": {"rise": 0.5, "fall": 0.7}, "b": state}
    with pytest.raises(CharacterizeError, match="not a positive rise and fall"):
        pincap.pin_capacitance(runs, "full", tmp_path, fake_measure(values))


def test_pin_without_states_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="no states"):
        pincap.pin_capacitance([], "full", tmp_path, fake_measure({}))


def test_failing_state_fails_the_pin(tmp_path):
    def measure(run, figure, folder):
        raise CharacterizeError(f"{run.label}: ngspice failed")

    with pytest.raises(CharacterizeError, match="ngspice failed"):
        pincap.pin_capacitance([plain_run(when="a")], "full", tmp_path, measure)


def test_states_follow_the_pin_run(tmp_path):
    cell = "FAx1_ASAP7_75t_R"
    runs = pincap.state_runs(kit(), cell, CELLS / f"{cell}.lib", tmp_path)
    assert [(run.output, run.when) for run in runs["A"]] == [
        ("CON", "(!B * CI)"), ("CON", "(B * !CI)"),
        ("SN", "(!B * !CI)"), ("SN", "(!B * CI)"), ("SN", "(B * !CI)"), ("SN", "(B * CI)")]
    last = runs["A"][-1]
    assert last.side == {"B": VDD, "CI": VDD}
    # SN's states load CON like SN, CON's leave SN bare, as in the pin run
    assert last.loads == {"CON": 0.18, "SN": 0.18}
    assert runs["A"][0].loads == {"CON": 0.18, "SN": 0.0}
    assert (last.output_rail("rise"), last.output_rail("fall")) == (0.0, VDD)


def test_states_of_a_missing_file_fail(tmp_path):
    with pytest.raises(HeaderError, match="cannot read"):
        pincap.state_runs(kit(), "INVx1_ASAP7_75t_R", tmp_path / "INVx1_ASAP7_75t_R.lib", tmp_path)


# written values

def inverter_file(folder: Path) -> Path:
    """The committed INVx1 R file with its pin capacitances set to known values."""
    text = (CELLS / "INVx1_ASAP7_75t_R.lib").read_text()
    text = re.sub(r"rise_capacitance : [0-9.]+;", "rise_capacitance : 0.614543;", text)
    text = re.sub(r"fall_capacitance : [0-9.]+;", "fall_capacitance : 0.614611;", text)
    path = folder / "INVx1_ASAP7_75t_R.lib"
    path.write_text(text)
    return path


def test_written_values_read(tmp_path):
    written = pincap.written_capacitance(inverter_file(tmp_path), "INVx1_ASAP7_75t_R")
    assert written == {"A": {"rise": 0.614543, "fall": 0.614611}}


@pytest.mark.parametrize("change, problem", [
    (("      fall_capacitance : 0.614611;\n", ""), "missing or garbled"),
    (("fall_capacitance : 0.614611", "fall_capacitance : 0.61x4611"), "missing or garbled"),
    (("fall_capacitance : 0.614611", "fall_capacitance : 0"), "not a positive"),
    (("cell (INVx1_ASAP7_75t_R)", "cell (INVx2_ASAP7_75t_R)"), "0 cell groups"),
])
def test_bad_written_values_fail(tmp_path, change, problem):
    path = inverter_file(tmp_path)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(CharacterizeError, match=problem):
        pincap.written_capacitance(path, "INVx1_ASAP7_75t_R")


def test_missing_written_file_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="cannot read"):
        pincap.written_capacitance(tmp_path / "INVx1_ASAP7_75t_R.lib", "INVx1_ASAP7_75t_R")
    with pytest.raises(CharacterizeError, match="no committed cell files"):
        pincap.library_written(tmp_path)


@pytest.mark.parametrize("keys", [[("X", "A"), ("X", "B")], [("X", "B"), ("X", "A")]])
@pytest.mark.parametrize("wide", [{"rise": 1.0, "fall": 0.9}, {"rise": 0.9, "fall": 1.0}])
def test_widest_split_is_chosen(keys, wide):
    values = {("X", "A"): {"rise": 1.0, "fall": 0.95}, ("X", "B"): wide}
    assert pincap.widest_split({key: values[key] for key in keys}) == ("X", "B")


def test_widest_split_of_nothing_fails():
    with pytest.raises(CharacterizeError, match="no written"):
        pincap.widest_split({})


# series figure against the written one

@pytest.mark.parametrize("measured, passes", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_agreement_limit(measured, passes):
    comparison = pincap.Comparison("INVx1_ASAP7_75t_R", "A", "fall", "full", measured, 1.0)
    if passes:
        pincap.check_agreement(comparison)
    else:
        miss = r"INVx1_ASAP7_75t_R pin A fall: .* 1\.0000 fF written, [-+]10\.01%"
        with pytest.raises(CharacterizeError, match=miss):
            pincap.check_agreement(comparison)


@pytest.mark.parametrize("measured, written", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_agreement_without_numbers_fails(measured, written):
    with pytest.raises(CharacterizeError, match="not a number"):
        pincap.check_agreement(pincap.Comparison("X", "A", "rise", "full", measured, written))


# each edge against its own written value

@pytest.mark.parametrize("written", [{"rise": 2.0, "fall": 1.9}, {"rise": 1.9, "fall": 2.0}])
@pytest.mark.parametrize("edge, shift, passes", [
    ("rise", 0.049, True), ("rise", 0.051, False), ("rise", -0.051, False),
    ("fall", -0.049, True), ("fall", -0.051, False), ("fall", 0.051, False)])
def test_edge_bound(written, edge, shift, passes):
    measured = dict(written)
    measured[edge] += shift
    if passes:
        pincap.check_edges("FAx1_ASAP7_75t_SL", "A", measured, written)
    else:
        miss = f"FAx1_ASAP7_75t_SL pin A {edge}: .* half the written split 0.0500"
        with pytest.raises(CharacterizeError, match=miss):
            pincap.check_edges("FAx1_ASAP7_75t_SL", "A", measured, written)


@pytest.mark.parametrize("written", [{"rise": 2.0, "fall": 1.9}, {"rise": 1.9, "fall": 2.0}])
def test_swapped_edges_fail(written):
    swapped = {"rise": written["fall"], "fall": written["rise"]}
    pincap.check_edges("X", "A", written, written)
    with pytest.raises(CharacterizeError, match="half the written split"):
        pincap.check_edges("X", "A", swapped, written)


@pytest.mark.parametrize("measured, written, problem", [
    ({"rise": 2.0, "fall": 2.0}, {"rise": 2.0, "fall": 2.0}, "half the written split 0.0000"),
    ({"rise": 2.0}, {"rise": 2.0, "fall": 1.9}, "measured edges"),
    ({"rise": 2.0, "fall": 1.9}, {"rise": 2.0, "fall": float("nan")}, "written edges"),
])
def test_edges_that_cannot_be_told_apart_fail(measured, written, problem):
    with pytest.raises(CharacterizeError, match=problem):
        pincap.check_edges("X", "A", measured, written)


# the committed library

@pytest.fixture(scope="module")
def series_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("series")
    points = []
    for base in kitmod.PATH_CELLS:
        cell = kitmod.cell_name(base, "R")
        points += pincap.series_point(kit(), cell, CELLS / f"{cell}.lib", folder / cell, pincap.WRITTEN_FIGURE)
    return points


@pytest.mark.ngspice
def test_series_agrees_with_the_library(series_points):
    report = pincap.table(series_points)
    print(f"\nseries run through {pincap.SERIES_OHMS:g} ohm, largest over each pin's states\n{report}")
    misses = []
    for comparison in series_points:
        try:
            pincap.check_agreement(comparison)
        except CharacterizeError as error:
            misses.append(str(error))
    assert len(series_points) == 2 * len(kitmod.PATH_CELLS)
    assert not misses, "\n".join(misses + [report])


@pytest.fixture(scope="module")
def sense_pin(tmp_path_factory):
    written = pincap.library_written(CELLS)
    cell, pin = pincap.widest_split(written)
    measured = pincap.sense_point(kit(), cell, pin, CELLS / f"{cell}.lib", tmp_path_factory.mktemp("sense"),
                                  pincap.WRITTEN_FIGURE)
    return cell, pin, measured, written[(cell, pin)]


def sense_report(cell, pin, measured, written) -> str:
    rows = [pincap.Comparison(cell, pin, edge, pincap.WRITTEN_FIGURE, measured[edge], written[edge])
            for edge in pincap.EDGES]
    bound = abs(written["rise"] - written["fall"]) / 2
    return f"{pincap.table(rows)}\nbound {bound:.4f} fF, half the written split"


@pytest.mark.ngspice
def test_sense_edges_match_the_library(sense_pin):
    cell, pin, measured, written = sense_pin
    report = sense_report(cell, pin, measured, written)
    print(f"\nwidest written split, {pincap.relative_split(written):.2%}, measured on the "
          f"{pincap.SENSE_OHMS:g} ohm sense run\n{report}")
    try:
        pincap.check_edges(cell, pin, measured, written)
    except CharacterizeError as error:
        pytest.fail(f"{error}\n{report}")


@pytest.mark.ngspice
def test_sense_catches_swapped_edges_on_the_library_pin(sense_pin):
    cell, pin, measured, written = sense_pin
    swapped = {"rise": written["fall"], "fall": written["rise"]}
    with pytest.raises(CharacterizeError, match="half the written split"):
        pincap.check_edges(cell, pin, measured, swapped)
