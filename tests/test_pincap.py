import math
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells import pincap
from oswirepath.cells.characterize import CharacterizeError
from oswirepath.cells.header import read_grids
from oswirepath.cells.netlist import flat_cell

ROOT = Path(__file__).resolve().parent.parent
PENDING_ROW = "pincap:hand_check"


def kit():
    try:
        return kitmod.find_kit()
    except kitmod.KitError as error:
        pytest.fail(f"the kit is needed: {error}")


def committed_capacitance(path: Path, pin: str) -> dict[str, float]:
    values = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.replace(":", " ").replace(";", " ").split()
        if words[:2] == ["pin", f"({pin})"]:
            inside = True
        elif inside and words and words[0] in ("rise_capacitance", "fall_capacitance"):
            values[words[0].split("_")[0]] = float(words[1])
        elif inside and words == ["}"]:
            break
    assert set(values) == {"rise", "fall"}, f"{path}: pin {pin} capacitances not found"
    return values


# hand calculation: a plain capacitor charges to 50% in R C ln 2

@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_capacitor_by_hand(tmp_path, edge):
    netlist = tmp_path / "capacitor.sp"
    netlist.write_text(".subckt LOADCAP A VDD VSS Y\nc1 A VSS 0.6f\nr1 Y VSS 1k\n.ends\n")
    run = pincap.SeriesRun(cell="LOADCAP", pin="A", ports=["A", "VDD", "VSS", "Y"], netlist=netlist,
                           models=None, osdi=kit().osdi, vdd=0.7, temp=25.0, loads={"Y": 0.36})

    # 15 kohm x 0.6 fF x ln 2 = 6.238 ps, and 0.6 fF x 0.7 V = 0.42 fC through the resistor
    measured = pincap.series_capacitance(run, edge, tmp_path / "run")
    assert measured.from_t50_ff == pytest.approx(0.6, rel=0.005)
    assert measured.from_charge_ff == pytest.approx(0.6, rel=0.005)
    assert 15e3 * 0.6e-15 * math.log(2) == pytest.approx(6.238e-12, rel=1e-3)


# INVx1 R against the charge method of the committed Liberty

@pytest.mark.ngspice
def test_inverter_against_charge_method(tmp_path):
    cell = "INVx1_ASAP7_75t_R"
    the_kit = kit()
    lib = ROOT / "lib" / "cells" / f"{cell}.lib"
    charge = committed_capacitance(lib, "A")
    smallest_load = read_grids(lib, cell)[("Y", "A")][1][0]

    flat = flat_cell(the_kit.netlist("R"), cell)
    netlist = tmp_path / "cell.sp"
    netlist.write_text(flat.text(the_kit.netlist("R").name))
    run = pincap.SeriesRun(cell=cell, pin="A", ports=flat.ports, netlist=netlist, models=the_kit.models(),
                           osdi=the_kit.osdi, vdd=0.7, temp=25.0, loads={"Y": smallest_load})
    series = {edge: pincap.series_capacitance(run, edge, tmp_path / "run") for edge in ("rise", "fall")}

    # the charge through the resistor over the whole swing
    for edge in series:
        assert series[edge].from_charge_ff == pytest.approx(charge[edge], rel=0.10), edge

    # The plan's figure, the 50% charging time, leaves out the Miller charge that flows after the
    # pin passes mid-rail. While its pending row stands it is a listed miss, and a pass means the
    # row must go.
    errors = {edge: series[edge].from_t50_ff / charge[edge] - 1 for edge in series}
    report = ", ".join(f"{edge} {series[edge].from_t50_ff:.3f} fF against {charge[edge]:.3f} fF "
                       f"({100 * errors[edge]:+.1f}%)" for edge in series)
    within = all(abs(error) <= 0.10 for error in errors.values())
    listed = any(line.split()[:1] == [PENDING_ROW] for line in (ROOT / "signoff" / "pending").read_text().splitlines())
    if listed:
        assert not within, f"the 50% time now agrees ({report}): drop {PENDING_ROW} from signoff/pending"
    else:
        assert within, f"the 50% time misses 10% ({report})"


# result lines

GOOD = "@ t50 6.2e-12 settled 0.7 charge 4.3e-16"


@pytest.mark.parametrize("output, problem", [
    ("", "0 result lines"),
    (f"{GOOD}\n{GOOD}\n", "2 result lines"),
    ("@ t50 settled 0.7 charge 4.3e-16\n", "unparsed"),
    ("@ t50 6.2e-12 done 0.7 charge 4.3e-16\n", "unparsed"),
    ("@ t50 6.2e-12 settled 0.7 charge\n", "unparsed"),
    ("@ t50 6,2e-12 settled 0.7 charge 4.3e-16\n", "garbled"),
    ("@ t50 6.2e-12 settled 0.7 charge nan\n", "not a number"),
    ("@ t50 -6.2e-12 settled 0.7 charge 4.3e-16\n", "not a positive"),
])
def test_bad_result_fails(output, problem):
    with pytest.raises(CharacterizeError, match=problem):
        pincap.parse(output, "INVx1_ASAP7_75t_R pin A rise")


def test_result_line_reads():
    assert pincap.parse(f"noise\n{GOOD}\n@ end\n", "x") == pincap.SeriesResult(6.2e-12, 0.7, 4.3e-16)


def test_unknown_edge_fails():
    run = pincap.SeriesRun(cell="X", pin="A", ports=["A"], netlist=Path("x.sp"), models=None,
                           osdi=Path("x.osdi"), vdd=0.7, temp=25.0)
    with pytest.raises(CharacterizeError, match="neither rise nor fall"):
        pincap.deck(run, "both", 100.0)


def fake_series(monkeypatch, settled: float, charge: float):
    monkeypatch.setattr(pincap, "run_ngspice",
                        lambda *args: f"@ t50 6.2e-12 settled {settled} charge {charge}\n@ end\n")
    return pincap.SeriesRun(cell="X", pin="A", ports=["A"], netlist=Path("x.sp"), models=None,
                            osdi=Path("x.osdi"), vdd=0.7, temp=25.0)


@pytest.mark.parametrize("edge, settled, passes", [
    ("rise", 0.694, True), ("rise", 0.692, False), ("fall", 0.006, True), ("fall", 0.008, False)])
def test_settle_limit(monkeypatch, tmp_path, edge, settled, passes):
    run = fake_series(monkeypatch, settled, 4.2e-16 if edge == "rise" else -4.2e-16)
    if passes:
        measured = pincap.series_capacitance(run, edge, tmp_path)
        assert measured.from_t50_ff == pytest.approx(6.2e-12 / (15e3 * math.log(2)) * 1e15)
        assert measured.from_charge_ff == pytest.approx(0.6)
    else:
        with pytest.raises(CharacterizeError, match="not settled"):
            pincap.series_capacitance(run, edge, tmp_path)


@pytest.mark.parametrize("edge, settled, charge", [("rise", 0.7, -4.2e-16), ("fall", 0.0, 4.2e-16)])
def test_charge_of_the_wrong_sign_fails(monkeypatch, tmp_path, edge, settled, charge):
    with pytest.raises(CharacterizeError, match="wrong sign"):
        pincap.series_capacitance(fake_series(monkeypatch, settled, charge), edge, tmp_path)
