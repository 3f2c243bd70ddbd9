from pathlib import Path

import pandas as pd
import pytest

from oswirepath import characterize
from oswirepath.characterize import (CharacterizeError, Characterizer, Point, Setup,
                                     parse_results, pin_capacitance, run_ngspice)
from oswirepath.header import CellFacts

from facts import HEADER, VDD

SLEWS = (5.0, 20.0)
LOADS = (0.36, 0.72)

CELLS = {
    "INVx1_ASAP7_75t_R": (("A",), "!A"),
    "BUFx8_ASAP7_75t_R": (("A",), "A"),
    "NAND2xp33_ASAP7_75t_SL": (("A", "B"), "(!A) + (!B)"),
    "XOR2xp5_ASAP7_75t_L": (("A", "B"), "(A * !B) + (!A * B)"),
}


# canned measurements, all different so that a swap shows
MEASURED = {"d1": 11e-12, "t1": 12e-12, "d2": 13e-12, "t2": 14e-12, "q1": -0.30e-15 * VDD, "q2": 0.28e-15 * VDD}


def make_setup(cell: str) -> Setup:
    inputs, function = CELLS[cell]
    facts = CellFacts(name=cell, inputs=inputs, outputs=("Y",), functions={"Y": function}, slews=SLEWS, loads=LOADS)
    return Setup(cell=cell, ports=[*inputs, "VDD", "VSS", "Y"], facts=facts, header=HEADER, slews=SLEWS,
                 loads=LOADS, models=Path("7nm_TT.pm"), osdi=Path("bsimcmg.osdi"), netlist=Path("cell.sp"))


class FakeSpice:
    """Answers every run of a deck the way ngspice echoes it: settled outputs unless told otherwise."""

    def __init__(self, answer=None):
        self.answer = answer or (lambda name, label, first: {})
        self.rounds = []
        self.runs = []

    def __call__(self, deck, folder, name, osdi, stats=None):
        self.rounds.append(name)
        lines, label, first, hold = [], "", "", 0.0
        for line in deck.splitlines():
            if line.startswith("* "):
                label = line[2:]
            elif line.startswith("alterparam tw="):
                hold = float(line.split("=")[1].rstrip("p"))
            elif line.startswith("meas tran d1 "):
                first = line.split()[-1].split("=")[0]
            elif line.startswith('echo "@ ') and line != 'echo "@ end"':
                rails = {"s1": VDD if first == "rise" else 0.0, "s2": 0.0 if first == "rise" else VDD}
                values = {**MEASURED, **rails, **self.answer(name, label, first)}
                self.runs.append((name, label, first, hold))
                words = line[len('echo "'):-1].split()
                reply = words[:2]
                for key in words[2::2]:
                    reply += [key, "" if values[key] is None else f"{values[key]:.6E}"]
                lines.append(" ".join(reply))
        return "\n".join(lines + ["@ end"]) + "\n"


def install(monkeypatch, answer=None) -> FakeSpice:
    fake = FakeSpice(answer)
    monkeypatch.setattr(characterize, "run_ngspice", fake)
    return fake


def fake_ngspice_on_path(monkeypatch, folder: Path, script: str):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


# result lines

def test_parse_normal_line():
    results = parse_results("note\n@ 0 d1 1.2E-11 t1 3.4E-12 s1 7.0E-01\n@ end\n")
    assert results == {0: {"d1": 1.2e-11, "t1": 3.4e-12, "s1": 0.7}}


def test_parse_missing_value_is_none():
    results = parse_results("@ 3 d1 1.2E-11 t1  s1 0.7 d2 1.5E-11 t2 s2\n@ end\n")
    assert results[3] == {"d1": 1.2e-11, "t1": None, "s1": 0.7, "d2": 1.5e-11, "t2": None, "s2": None}


def test_parse_unparsed_line_fails():
    with pytest.raises(CharacterizeError, match="@ x"):
        parse_results("@ x d1 1.2E-11\n@ end\n")


def test_parse_garbled_value_fails():
    with pytest.raises(CharacterizeError, match="1.2x-11"):
        parse_results("@ 0 d1 1.2x-11 t1 3.4E-12\n@ end\n")


def test_ngspice_output_with_end(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", "printf '@ 0 d1 1.2E-11\\n@ end\\n'\n")
    output = run_ngspice("* deck\n", tmp_path / "run", "grid0", Path("bsimcmg.osdi"))
    assert parse_results(output) == {0: {"d1": 1.2e-11}}


def test_ngspice_output_without_end_fails(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", "printf '@ 0 d1 1.2E-11\\n'\n")
    with pytest.raises(CharacterizeError, match="grid0"):
        run_ngspice("* deck\n", tmp_path / "run", "grid0", Path("bsimcmg.osdi"))


def test_ngspice_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", "printf '@ end\\n'\nexit 1\n")
    with pytest.raises(CharacterizeError, match="exit 1"):
        run_ngspice("* deck\n", tmp_path / "run", "grid0", Path("bsimcmg.osdi"))


def test_ngspice_missing_fails(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacterizeError, match="ngspice"):
        run_ngspice("* deck\n", tmp_path / "run", "grid0", Path("bsimcmg.osdi"))


# settle check

@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"])
@pytest.mark.parametrize("probe", ["s1", "s2"])
@pytest.mark.parametrize("share, settled", [(0.0198, True), (0.0202, False)])
def test_settle_limit(monkeypatch, tmp_path, cell, probe, share, settled):
    def answer(name, label, first):
        rising = (first == "rise") == (probe == "s1")
        return {probe: VDD - share * VDD if rising else share * VDD}

    install(monkeypatch, answer)
    setup = make_setup(cell)
    point = Point(setup.states[0], 20.0, 0.36)
    [row] = Characterizer(setup, tmp_path)._simulate([point], [100.0], "grid0", charge=False)
    assert (row is not None) == settled


# sense and edges

def test_sense_sets_edges(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    setup = make_setup("XOR2xp5_ASAP7_75t_L")
    points = [Point(state, 20.0, 0.36) for state in setup.states]
    rows = Characterizer(setup, tmp_path)._simulate(points, [100.0] * len(points), "grid0", charge=False)
    assert {point.state.sense for point in points} == {"positive_unate", "negative_unate"}

    for point, row, run in zip(points, rows, fake.runs):
        # the input rises first, so a negative-unate output falls first
        first, second = ("rise", "fall") if point.state.sense == "positive_unate" else ("fall", "rise")
        assert run[2] == first
        assert row[f"cell_{first}"] == pytest.approx(11.0)
        assert row[f"{first}_transition"] == pytest.approx(12.0)
        assert row[f"cell_{second}"] == pytest.approx(13.0)
        assert row[f"{second}_transition"] == pytest.approx(14.0)


# window doubling

@pytest.mark.parametrize("cell, state", [("INVx1_ASAP7_75t_R", "no side inputs"),
                                         ("NAND2xp33_ASAP7_75t_SL", "B")])
def test_missing_measurement_fails_after_three_doublings(monkeypatch, tmp_path, cell, state):
    fake = install(monkeypatch, lambda name, label, first: {"d2": None} if name.startswith("grid") else {})
    with pytest.raises(CharacterizeError) as error:
        Characterizer(make_setup(cell), tmp_path).run()

    assert [name for name in fake.rounds if name.startswith("grid")] == ["grid0", "grid1", "grid2", "grid3"]
    assert f"{cell} arc A->Y state {state} point slew 5 ps load 0.36 fF" in str(error.value)
    assert f"{cell} arc A->Y state {state} point slew 20 ps load 0.72 fF" in str(error.value)


def test_probe_fails_after_three_doublings(monkeypatch, tmp_path):
    cell = "NAND2xp33_ASAP7_75t_SL"
    fake = install(monkeypatch, lambda name, label, first: {"t2": None} if name.startswith("probe") else {})
    with pytest.raises(CharacterizeError) as error:
        Characterizer(make_setup(cell), tmp_path).run()

    assert fake.rounds == ["probe0", "probe1", "probe2", "probe3"]
    assert f"{cell} arc B->Y state A point slew 5 ps load 0.72 fF" in str(error.value)


def test_probe_passes_on_its_last_doubling(monkeypatch, tmp_path):
    fake = install(monkeypatch, lambda name, label, first: {"t2": None} if name in ("probe0", "probe1", "probe2") else {})
    Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()

    holds = [run[3] for run in fake.runs if run[0].startswith("probe")]
    assert holds == [pytest.approx(holds[0] * 2 ** k) for k in range(4)]
    assert fake.rounds[:5] == ["probe0", "probe1", "probe2", "probe3", "grid0"]


def test_retried_point_keeps_doubled_hold(monkeypatch, tmp_path):
    cell = "INVx1_ASAP7_75t_R"
    target = f"{cell} arc A->Y state no side inputs point slew 20 ps load 0.72 fF"
    failed = []

    def answer(name, label, first):
        if name.startswith("grid") and label == target and not failed:
            failed.append(name)
            return {"d2": None}
        return {}

    fake = install(monkeypatch, answer)
    characterizer = Characterizer(make_setup(cell), tmp_path)
    measures, pincaps = characterizer.run()

    assert fake.rounds == ["probe0", "grid0", "grid1"]
    assert [run[1] for run in fake.runs if run[0] == "grid1"] == [target]
    first_hold = next(run[3] for run in fake.runs if run[0] == "grid0" and run[1] == target)
    row = measures[(measures["slew_ps"] == 20.0) & (measures["load_ff"] == 0.72)]
    assert row["hold_ps"].tolist() == [pytest.approx(2 * first_hold)]
    assert (characterizer.stats.transients, characterizer.stats.rounds) == (1 + 4 + 1, 3)
    assert len(measures) == 4 and len(pincaps) == 1


# pin capacitance

def pincap_frame(rows) -> pd.DataFrame:
    return pd.DataFrame(rows, columns=["pin", "when", "rise_capacitance", "fall_capacitance"])


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_takes_largest(order):
    states = [("A", "!B", 0.31, 0.42), ("A", "B", 0.37, 0.29)][::order]
    frame = pincap_frame(states + [("B", "A", 0.9, 0.8)])
    assert pin_capacitance(frame, "A") == (0.37, 0.42)


@pytest.mark.parametrize("rows", [
    [("B", "A", 0.3, 0.3)],
    [("A", "!B", 0.31, float("nan")), ("A", "B", 0.37, 0.29)],
    [("A", "!B", 0.31, 0.42), ("A", "B", 0.0, 0.29)],
    [("A", "!B", 0.31, -0.42), ("A", "B", 0.37, 0.29)],
], ids=["no rows", "nan", "zero", "negative"])
def test_pin_capacitance_bad_values_fail(rows):
    with pytest.raises(CharacterizeError, match="A"):
        pin_capacitance(pincap_frame(rows), "A")


def test_pin_capacitance_empty_frame_fails():
    with pytest.raises(CharacterizeError, match="A"):
        pin_capacitance(pd.DataFrame(), "A")
