import json
from pathlib import Path

import pandas as pd
import pytest

from oswirepath.cells import characterize, measure
from oswirepath.cells import session as sessionmod
from oswirepath.cells.characterize import CharacterizeError, Characterizer, Setup
from oswirepath.cells.measure import Point, parse_results
from oswirepath.cells.rounds import check_reserve
from oswirepath.cells.session import run_ngspice
from oswirepath.cells.header import CellFacts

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
MEASURED = {"d1": 11e-12, "t1": 12e-12, "d2": 13e-12, "t2": 14e-12, "q1": -0.30e-15 * VDD, "q2": 0.28e-15 * VDD,
            "qdelay1": -0.11e-15 * VDD, "qdelay2": 0.12e-15 * VDD, "qslew1": -0.21e-15 * VDD,
            "qslew2": 0.22e-15 * VDD}


def make_setup(cell: str, check: bool = False, slews=SLEWS, loads=LOADS, **more) -> Setup:
    inputs, function = CELLS[cell]
    facts = CellFacts(name=cell, inputs=inputs, outputs=("Y",), functions={"Y": function}, slews=slews, loads=loads)
    return Setup(cell=cell, ports=[*inputs, "VDD", "VSS", "Y"], facts=facts, header=HEADER, slews=slews,
                 loads=loads, models=Path("7nm_TT.pm"), osdi=Path("bsimcmg.osdi"), netlist=Path("cell.sp"),
                 check=check, **more)


class FakeSpice:
    """Stands in for the cell's ngspice process and answers every round the way ngspice echoes it:
    settled outputs unless told otherwise."""

    def __init__(self, answer=None):
        self.answer = answer or (lambda name, label, first: {})
        self.rounds = []
        self.runs = []
        self.sessions = 0
        self.closed = 0
        self.killed = 0
        self.methods = []
        self.commands = []

    def __call__(self, circuit, folder, osdi, stats=None):
        """Called in place of SpiceSession: one call is one ngspice process."""
        self.sessions += 1
        if stats is not None:
            stats.processes += 1
        return FakeSession(self)

    def round(self, commands, name):
        self.rounds.append(name)
        self.commands.append(commands)
        lines, label, first, hold, step = [], "", "", 0.0, 0.0
        for line in commands.splitlines():
            if line.startswith("* "):
                label = line[2:]
            elif line.startswith("alterparam tw="):
                hold = float(line.split("=")[1].rstrip("p"))
            elif line.startswith("tran "):
                step = float(line.split()[4].rstrip("p"))
            elif line.startswith("option method="):
                self.methods.append(line)
            elif line.startswith("meas tran d1 "):
                first = line.split()[-1].split("=")[0]
            elif line.startswith('echo "@ '):
                rails = {"s1": VDD if first == "rise" else 0.0, "s2": 0.0 if first == "rise" else VDD}
                values = {**MEASURED, **rails, **self.answer(name, label, first)}
                self.runs.append((name, label, first, hold, step))
                words = line[len('echo "'):-1].split()
                reply = words[:2]
                for key in words[2::2]:
                    reply += [key, "" if values[key] is None else f"{values[key]:.6E}"]
                lines.append(" ".join(reply))
        return "\n".join(lines + [f"@ end {name}"]) + "\n"


class FakeSession:
    """Spends one CPU second per transient."""

    def __init__(self, fake: FakeSpice):
        self.fake = fake

    def run(self, commands, name):
        return self.fake.round(commands, name)

    def cpu_seconds(self):
        return float(len(self.fake.runs))

    def close(self):
        self.fake.closed += 1

    def kill(self):
        self.fake.killed += 1


def round_names(fake: FakeSpice, prefix: str) -> list[str]:
    """The rounds fed, in order, each once however many blocks it took."""
    names = [name.split("-")[0] for name in fake.rounds if name.startswith(prefix)]
    return list(dict.fromkeys(names))


def install(monkeypatch, answer=None) -> FakeSpice:
    fake = FakeSpice(answer)
    monkeypatch.setattr(characterize, "SpiceSession", fake)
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

    assert round_names(fake, "grid") == ["grid0", "grid1", "grid2", "grid3"]
    assert f"{cell} arc A->Y state {state} point slew 5 ps load 0.36 fF" in str(error.value)
    assert f"{cell} arc A->Y state {state} point slew 20 ps load 0.72 fF" in str(error.value)


def test_probe_fails_after_three_doublings(monkeypatch, tmp_path):
    cell = "NAND2xp33_ASAP7_75t_SL"
    fake = install(monkeypatch, lambda name, label, first: {"t2": None} if name.startswith("probe") else {})
    with pytest.raises(CharacterizeError) as error:
        Characterizer(make_setup(cell), tmp_path).run()

    assert round_names(fake, "probe") == ["probe0", "probe1", "probe2", "probe3"]
    assert f"{cell} arc B->Y state A point slew 5 ps load 0.72 fF" in str(error.value)


def test_probe_passes_on_its_last_doubling(monkeypatch, tmp_path):
    fake = install(monkeypatch, lambda name, label, first: {"t2": None} if name in ("probe0", "probe1", "probe2") else {})
    Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()

    holds = [run[3] for run in fake.runs if run[0].startswith("probe")]
    assert holds == [pytest.approx(holds[0] * 2 ** k) for k in range(4)]

    # each retry also halves the step and moves to Gear, because a numerical stop recurs at the
    # same step under the trapezoidal rule
    steps = [run[4] for run in fake.runs if run[0].startswith("probe")]
    assert steps == [pytest.approx(measure.PROBE_STEP_PS / 2 ** k) for k in range(4)]
    assert fake.methods[:4] == ["option method=trap"] + ["option method=gear"] * 3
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

    assert fake.rounds == ["probe0", "grid0", "grid1", "pins0"]
    assert [run[1] for run in fake.runs if run[0] == "grid1"] == [target]
    first_hold = next(run[3] for run in fake.runs if run[0] == "grid0" and run[1] == target)
    row = measures[(measures["slew_ps"] == 20.0) & (measures["load_ff"] == 0.72)]
    assert row["hold_ps"].tolist() == [pytest.approx(2 * first_hold)]
    assert (characterizer.stats.transients, characterizer.stats.rounds) == (1 + 4 + 1 + 1, 4)
    assert len(measures) == 4 and len(pincaps) == 1


# interval check

CHECK_SLEWS = (5.0, 20.0, 60.0, 160.0)
CHECK_LOADS = (0.36, 1.44, 5.76)


def point_of(label: str) -> tuple[float, float]:
    words = label.split()
    return float(words[words.index("slew") + 1]), float(words[words.index("load") + 1])


def flat_surface(bumps=None, every_check=0.0):
    """Bilinear delays and slews, so that only a bump can miss; bumps maps (slew, load) to ps on d1."""
    bumps = bumps or {}

    def answer(name, label, first):
        slew, load = point_of(label)
        extra = bumps.get((slew, load), 0.0) + (every_check if name.startswith("check") else 0.0)
        return {"d1": (10 + slew / 10 + load + extra) * 1e-12, "t1": (12 + slew / 5 + 2 * load) * 1e-12,
                "d2": (14 + slew / 8 + 1.5 * load) * 1e-12, "t2": (16 + slew / 4 + 3 * load) * 1e-12}
    return answer


def checked_run(monkeypatch, tmp_path, answer, cell="INVx1_ASAP7_75t_R", **more):
    fake = install(monkeypatch, answer)
    characterizer = Characterizer(make_setup(cell, check=True, slews=CHECK_SLEWS, loads=CHECK_LOADS, **more),
                                  tmp_path)
    measures, _ = characterizer.run()
    return fake, characterizer, measures


def test_flat_tables_pass_in_one_check(monkeypatch, tmp_path):
    fake, characterizer, measures = checked_run(monkeypatch, tmp_path, flat_surface())
    assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0"]

    # worst predicted (a tie, so the first), last slew interval, last load interval
    checked = [point_of(run[1]) for run in fake.runs if run[0] == "check0_0"]
    assert checked == [(12.5, 0.9), (110.0, 0.9), (12.5, 3.6)]
    frame = characterizer.interval_frame()
    assert len(frame) == 3 * 4 and frame["final"].all()
    assert frame["ratio"].max() == pytest.approx(0.0, abs=1e-6)
    assert len(measures) == 12


@pytest.mark.parametrize("ratio, refined", [(0.79, False), (0.81, True)])
def test_check_triggers_just_past_its_share_of_the_bound(monkeypatch, tmp_path, ratio, refined):
    # cell_fall near 22 ps, where the 2 ps floor is the bound
    answer = flat_surface({(110.0, 0.9): ratio * 2.0})
    fake, characterizer, measures = checked_run(monkeypatch, tmp_path, answer)
    frame = characterizer.interval_frame()
    first = frame[(frame["round"] == 0) & (frame["quantity"] == "cell_fall")
                  & (frame["slew_ps"] == 110.0) & (frame["load_ff"] == 0.9)]
    assert first["ratio"].tolist() == [pytest.approx(ratio, rel=1e-3)]

    grid = characterizer.grids[("Y", "A")]
    if not refined:
        assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0"]
        assert grid == (CHECK_SLEWS, CHECK_LOADS)
        return

    # no axis carries the prediction, so both get the midpoint, and only the new points run
    assert grid == ((5.0, 20.0, 60.0, 110.0, 160.0), (0.36, 0.9, 1.44, 5.76))
    assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0", "refine0_0", "check1_0"]
    new = [point_of(run[1]) for run in fake.runs if run[0] == "refine0_0"]
    assert len(new) == 5 * 4 - 4 * 3
    assert all(slew == 110.0 or load == 0.9 for slew, load in new)
    assert len(measures) == 20
    final = frame[frame["final"]]
    assert final["round"].eq(1).all() and final["ratio"].max() < 0.8


def test_table_that_still_misses_is_reported(monkeypatch, tmp_path):
    fake, characterizer, _ = checked_run(monkeypatch, tmp_path, flat_surface(every_check=10.0))
    assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0", "refine0_0", "check1_0", "refine1_0", "check2_0",
                           "refine2_0", "check3_0", "refine3_0", "check4_0"]
    frame = characterizer.interval_frame()
    final = frame[frame["final"]]
    assert (final["round"] == 4).all()
    assert final["ratio"].max() > 1.0
    assert characterizer.stats.check_rounds == 5


def test_new_points_go_to_every_state_of_the_pin_pair(monkeypatch, tmp_path):
    # XOR2xp5: pin A has two side states; the bump is on the B-low state only
    def answer(name, label, first):
        values = flat_surface()(name, label, first)
        if "arc A->Y state !B " in label and point_of(label) == (110.0, 0.9):
            values["d1"] += 5e-12
        return values

    fake, characterizer, measures = checked_run(monkeypatch, tmp_path, answer, cell="XOR2xp5_ASAP7_75t_L")
    assert characterizer.grids[("Y", "A")] == ((5.0, 20.0, 60.0, 110.0, 160.0), (0.36, 0.9, 1.44, 5.76))
    assert characterizer.grids[("Y", "B")] == (CHECK_SLEWS, CHECK_LOADS)
    refined = [run[1] for run in fake.runs if run[0].split("-")[0] == "refine0_0"]
    assert sum("state !B " in label for label in refined) == 8
    assert sum("state B " in label for label in refined) == 8
    assert len(measures) == 2 * 20 + 2 * 12


@pytest.mark.parametrize("points", [19, 20])
def test_full_axis_takes_no_midpoint(monkeypatch, tmp_path, points):
    slews = (5.0, 10.0, 15.0, 20.0) + tuple(float(s) for s in range(30, 190, 10))
    slews = slews if points == 20 else slews[:4] + slews[5:]
    assert len(slews) == points
    fake = install(monkeypatch, flat_surface({(175.0, 0.9): 5.0}))
    characterizer = Characterizer(make_setup("INVx1_ASAP7_75t_R", check=True, slews=slews, loads=CHECK_LOADS),
                                  tmp_path)
    characterizer.run()
    grid = characterizer.grids[("Y", "A")]
    assert grid[0] == (slews if points == 20 else tuple(sorted(slews + (175.0,))))
    assert grid[1] == (0.36, 0.9, 1.44, 5.76)


@pytest.mark.parametrize("cap, fails", [(1 + 12 + 1 + 3, False), (1 + 12 + 1 + 3 - 1, True)])
def test_count_cap(monkeypatch, tmp_path, cap, fails):
    install(monkeypatch, flat_surface())
    characterizer = Characterizer(make_setup("INVx1_ASAP7_75t_R", check=True, slews=CHECK_SLEWS,
                                             loads=CHECK_LOADS, cap=cap), tmp_path)
    if fails:
        with pytest.raises(CharacterizeError, match="cap of 16"):
            characterizer.run()
    else:
        characterizer.run()
        assert characterizer.stats.transients == cap


def test_committed_grid_is_reused_without_a_check(monkeypatch, tmp_path):
    grids = {("Y", "A"): ((5.0, 20.0, 60.0, 110.0, 160.0), (0.36, 0.9, 1.44, 5.76))}
    fake = install(monkeypatch, flat_surface({(110.0, 0.9): 5.0}))
    setup = make_setup("INVx1_ASAP7_75t_R", slews=CHECK_SLEWS, loads=CHECK_LOADS, grids=grids)
    measures, _ = Characterizer(setup, tmp_path).run()
    assert fake.rounds == ["probe0", "grid0", "pins0"]
    assert len(measures) == 20


@pytest.mark.parametrize("grids, problem", [
    ({("Y", "B"): (CHECK_SLEWS, CHECK_LOADS)}, "do not match"),
    ({("Y", "A"): ((5.0, 60.0), CHECK_LOADS)}, "20 ps"),
], ids=["other pin", "no pin capacitance ramp"])
def test_bad_committed_grid_fails(grids, problem):
    with pytest.raises(CharacterizeError, match=problem):
        make_setup("INVx1_ASAP7_75t_R", grids=grids)


# settle check inside the transient

@pytest.mark.parametrize("slew", [5.0, 20.0, 2560.0])
def test_transient_runs_past_the_settle_check(slew):
    characterizer = Characterizer(make_setup("XOR2xp5_ASAP7_75t_L"), Path("run"))
    state = characterizer.setup.states[0]
    characterizer.rate[state] = 10.0
    characterizer.edge_rate[state] = 3.0
    point = Point(state, slew, 5.76)
    deck = characterizer.commands([characterizer._run_entry(0, point, characterizer.hold_ps(point), False)])
    [tran] = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    [settle] = [line for line in deck.splitlines() if line.startswith("meas tran s2 ")]
    step, stop = float(tran[1].rstrip("p")), float(tran[2].rstrip("p"))
    at = float(settle.split("at=")[1].rstrip("p"))

    # the deck whose last time point fell short of its stop measured s2 at the stop itself
    assert stop - at >= 4 * step - 1e-6


def test_default_arc_is_judged_where_states_cross(monkeypatch, tmp_path):
    # Both XOR2xp5 states of pin A are straight in slew, so each state table is exact, but they
    # cross at 100 ps, where the default arc's bilinear value overshoots the larger state.
    def answer(name, label, first):
        values = flat_surface()(name, label, first)
        slew, _ = point_of(label)
        if "arc A->Y state B " in label:
            values["d1"] = (40 - slew / 5) * 1e-12
        elif "arc A->Y state !B " in label:
            values["d1"] = (10 + slew / 10) * 1e-12
        return values

    fake, characterizer, _ = checked_run(monkeypatch, tmp_path, answer, cell="XOR2xp5_ASAP7_75t_L")
    frame = characterizer.interval_frame()
    first = frame[frame["round"] == 0]
    states = first[first["when"] != "default"]
    default = first[first["when"] == "default"]
    assert states["ratio"].max() == pytest.approx(0.0, abs=1e-6)
    assert default["ratio"].max() > 0.8
    assert 110.0 in characterizer.grids[("Y", "A")][0]

    # each centre ran in both states of the pin
    for slew, load in set(zip(default["slew_ps"], default["load_ff"])):
        ran = [run[1] for run in fake.runs if run[0].split("-")[0] == "check0_0" and point_of(run[1]) == (slew, load)]
        assert sum("state B " in label for label in ran) == 1 and sum("state !B " in label for label in ran) == 1


def test_round_past_the_cap_is_not_taken(monkeypatch, tmp_path):
    cap = 1 + 12 + 1 + 3 + 8 + check_reserve(1) - 1
    fake, characterizer, measures = checked_run(monkeypatch, tmp_path, flat_surface(every_check=10.0), cap=cap)
    assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0"]
    assert characterizer.grids[("Y", "A")] == (CHECK_SLEWS, CHECK_LOADS)
    final = characterizer.interval_frame().query("final")
    assert (final["round"] == 0).all() and final["ratio"].max() > 1.0
    assert len(measures) == 12


def test_round_just_inside_the_cap_is_taken(monkeypatch, tmp_path):
    cap = 1 + 12 + 1 + 3 + 8 + check_reserve(1)
    fake, characterizer, _ = checked_run(monkeypatch, tmp_path, flat_surface({(110.0, 0.9): 5.0}), cap=cap)
    assert fake.rounds == ["probe0", "grid0", "pins0", "check0_0", "refine0_0", "check1_0"]


def test_check_reserve():
    assert (check_reserve(1), check_reserve(2), check_reserve(3)) == (12, 72, 144)


@pytest.mark.parametrize("committed, passes", [
    ("interval check: worst 0.900 of the bound over 40 judged values, 2 rounds", True),
    (None, False), ("checked once", False)], ids=["check line", "none", "not a check line"])
def test_run_on_a_committed_grid_carries_its_check_line(monkeypatch, tmp_path, committed, passes):
    from oswirepath.cells.characterize import write_results

    install(monkeypatch, flat_surface())
    grids = {("Y", "A"): (CHECK_SLEWS, CHECK_LOADS)}
    characterizer = Characterizer(make_setup("INVx1_ASAP7_75t_R", slews=CHECK_SLEWS, loads=CHECK_LOADS,
                                             grids=grids), tmp_path / "run")
    measures, pincaps = characterizer.run()
    if passes:
        write_results(tmp_path / "out", characterizer, measures, pincaps, committed)
        stats = json.loads((tmp_path / "out" / "stats.json").read_text())
        assert stats["interval_check"] == committed
    else:
        with pytest.raises(CharacterizeError, match="check line"):
            write_results(tmp_path / "out", characterizer, measures, pincaps, committed)


def test_fresh_run_writes_its_own_check_line(monkeypatch, tmp_path):
    from oswirepath.cells.characterize import write_results

    _, characterizer, measures = checked_run(monkeypatch, tmp_path, flat_surface({(110.0, 0.9): 1.0}))
    _, pincaps = characterizer._frames(characterizer.done)
    write_results(tmp_path / "out", characterizer, measures, pincaps)
    stats = json.loads((tmp_path / "out" / "stats.json").read_text())
    assert stats["interval_check"] == ("interval check: worst 0.500 of the bound over 12 judged values, "
                                       "check rounds 1")


# one ngspice process per cell

def test_every_round_goes_to_one_process(monkeypatch, tmp_path):
    # a probe doubling, a grid doubling and check rounds, all in the one process
    def answer(name, label, first):
        values = flat_surface({(110.0, 0.9): 8.0})(name, label, first)
        if name in ("probe0", "grid0") and "load 5.76 fF" in label:
            values["t2"] = None
        return values

    fake, characterizer, _ = checked_run(monkeypatch, tmp_path, answer)
    assert {"probe0", "probe1", "grid0", "grid1", "check0_0", "refine0_0", "check1_0"} <= set(fake.rounds)
    assert (fake.sessions, fake.closed, fake.killed) == (1, 1, 0)
    assert characterizer.stats.processes == 1


def test_failed_cell_stops_its_process(monkeypatch, tmp_path):
    fake = install(monkeypatch, lambda name, label, first: {"d2": None} if name.startswith("grid") else {})
    with pytest.raises(CharacterizeError):
        Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    assert (fake.sessions, fake.closed, fake.killed) == (1, 0, 1)


PIPE_NGSPICE = r"""
while read -r line; do
    case "$line" in
        'echo "@ end '*) marker=${line#echo \"}; echo "${marker%\"}" ;;
        quit) exit ${QUIT_CODE:-0} ;;
        STOP*) exit 3 ;;
    esac
done
"""


def test_session_returns_each_round_up_to_its_marker(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", PIPE_NGSPICE)
    stats = sessionmod.Stats()
    session = sessionmod.SpiceSession("* circuit\n.end\n", tmp_path / "run", Path("bsimcmg.osdi"), stats)
    assert session.run("reset\n", "grid0").splitlines() == ["@ end grid0"]
    assert session.run("reset\n", "grid1").splitlines() == ["@ end grid1"]
    session.close()
    assert stats.processes == 1
    assert (tmp_path / "run" / "grid1.cmd").read_text() == "reset\n"
    assert (tmp_path / "run" / "circuit.sp").exists()


def test_session_that_dies_in_a_round_fails(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", PIPE_NGSPICE)
    session = sessionmod.SpiceSession("* circuit\n.end\n", tmp_path / "run", Path("bsimcmg.osdi"))
    with pytest.raises(CharacterizeError, match="stopped during grid0 .*exit 3"):
        session.run("STOP\n", "grid0")
    with pytest.raises(CharacterizeError, match="closed"):
        session.run("reset\n", "grid1")


def test_session_exit_code_on_quit_fails(monkeypatch, tmp_path):
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", PIPE_NGSPICE)
    monkeypatch.setenv("QUIT_CODE", "1")
    session = sessionmod.SpiceSession("* circuit\n.end\n", tmp_path / "run", Path("bsimcmg.osdi"))
    session.run("reset\n", "grid0")
    with pytest.raises(CharacterizeError, match="exited 1 on quit"):
        session.close()


def test_session_needs_ngspice(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacterizeError, match="not on PATH"):
        sessionmod.SpiceSession("* circuit\n.end\n", tmp_path / "run", Path("bsimcmg.osdi"))


# time step

@pytest.mark.parametrize("slew, edge, step", [
    (5.0, None, 0.3125),      # ramp of 6.25 ps
    (5.0, 3.0, 0.3125),       # fast output, ramp sets the step
    (5.0, 20.0, 1.0),         # slow output behind a fast ramp
    (5.0, 99.9, 4.995),       # just under the cap
    (5.0, 100.1, 5.0),        # just past it
    (2560.0, 1.0, 2.0),       # a slow ramp into a light load keeps 2 ps
    (2560.0, 60.0, 3.0),
    (3.0, 2.0, 0.2),          # floor
    (3.2, 4.0, 0.2),          # just at the floor
    (3.3, 4.0, 0.20625),      # just past it
    (31.9, None, 1.99375),    # just under the ramp's cap
    (32.1, None, 2.0),        # just past it
])
def test_step(slew, edge, step):
    assert measure.step_ps(slew, edge) == pytest.approx(step)


def test_heavy_load_runs_on_a_coarser_step(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    characterizer = Characterizer(make_setup("INVx1_ASAP7_75t_R", slews=(5.0, 20.0), loads=(0.18, 46.08)), tmp_path)
    characterizer.run()

    # the canned transitions are 12 and 14 ps at the heaviest load, so the edge rate is 12/46.08 ps per fF
    state = characterizer.setup.states[0]
    assert characterizer.edge_rate[state] == pytest.approx(12.0 / 46.08)
    assert characterizer.step(Point(state, 5.0, 0.18)) == pytest.approx(0.3125)
    assert characterizer.step(Point(state, 5.0, 46.08)) == pytest.approx(0.6)
    heavy = [run for run in fake.runs if run[0] == "grid0" and "load 46.08 fF" in run[1]]
    assert heavy


def test_long_round_goes_in_blocks_of_one_state(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterize, "ROUND_CHUNK", 3)
    fake = install(monkeypatch)
    characterizer = Characterizer(make_setup("NAND2xp33_ASAP7_75t_SL"), tmp_path)
    measures, _ = characterizer.run()

    # 2 states of 4 grid points each, fed as 3 and 1 per state
    blocks = [name for name in fake.rounds if name.startswith("grid")]
    assert blocks == ["grid0-0", "grid0-1", "grid0-2", "grid0-3"]
    states = [{run[1].split(" state ")[1].split(" point ")[0] for run in fake.runs if run[0] == block}
              for block in blocks]
    assert states == [{"B"}, {"B"}, {"A"}, {"A"}]
    assert len(measures) == 8
    assert "grid0, 3 of 8 transients" in capsys.readouterr().out
    assert fake.sessions == 1


def test_cpu_seconds_per_state(monkeypatch, tmp_path):
    # the fake session spends one CPU second per transient: a probe and 4 grid points per state
    install(monkeypatch)
    characterizer = Characterizer(make_setup("NAND2xp33_ASAP7_75t_SL"), tmp_path)
    measures, pincaps = characterizer.run()
    expected = {"cpu_seconds": 6.0, "transients": 6}
    assert characterizer.stats.states == {"A->Y B": expected, "B->Y A": expected}

    from oswirepath.cells.characterize import write_results
    write_results(tmp_path / "out", characterizer, measures, pincaps, grid_only=True)
    stats = json.loads((tmp_path / "out" / "stats.json").read_text())
    assert stats["states"] == {"A->Y B": expected, "B->Y A": expected}
    assert stats["interval_check"] is None


def test_state_with_no_side_inputs_is_keyed_by_its_pin():
    from oswirepath.cells.arcs import arc_states
    state = arc_states("!A", "Y")[0]
    assert sessionmod.state_key(state) == "A->Y"


def test_blocks_break_at_state_boundaries(monkeypatch):
    monkeypatch.setattr(characterize, "ROUND_CHUNK", 2)
    states = ["a", "a", "a", "b", "a"]
    blocks = characterize.state_blocks(list(range(5)), states)
    assert blocks == [("a", [0, 1]), ("a", [2]), ("b", [3]), ("a", [4])]


# ngspice's own CPU time, read from /proc between blocks

STAT = ("4242 (ngspice) R 4200 4242 4200 34816 4242 4194304 2214 0 0 0 {user} {system} 0 0 20 0 1 0 "
        "123456 45056000 9000 18446744073709551615 1 1 0 0 0 0 0 4096 0 0 0 0 17 3 0 0 0 0 0")


def test_proc_stat_cpu_seconds():
    assert sessionmod.process_cpu_seconds(STAT.format(user=250, system=17), ticks=100) == pytest.approx(2.67)


def test_proc_stat_command_name_with_blanks_and_brackets():
    text = STAT.format(user=3, system=1).replace("(ngspice)", "(ng spice) (x))")
    assert sessionmod.process_cpu_seconds(text, ticks=100) == pytest.approx(0.04)


@pytest.mark.parametrize("text", ["", "4242 (ngspice) R 4200", STAT.format(user="12x", system=1),
                                  STAT.format(user=-1, system=1), STAT.replace("(ngspice)", "ngspice")],
                         ids=["empty", "cut short", "garbled", "negative", "no command name"])
def test_proc_stat_garbled_fails(text):
    with pytest.raises(CharacterizeError):
        sessionmod.process_cpu_seconds(text, ticks=100)


def test_session_without_proc_stat_fails(tmp_path):
    session = sessionmod.SpiceSession.__new__(sessionmod.SpiceSession)
    session.proc = type("Gone", (), {"pid": 2 ** 31})()
    session.folder = tmp_path
    with pytest.raises(CharacterizeError, match="CPU time"):
        session.cpu_seconds()


class SkippingSession(FakeSession):
    """ngspice that could not apply a piped alterparam and went on."""

    def run(self, commands, name):
        return ("Error: parameter 'load_Y' not found, command 'alterparam' skipped\n"
                + self.fake.round(commands, name))


def test_skipped_command_fails_the_round(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    monkeypatch.setattr(FakeSpice, "__call__", lambda self, *args, **kwargs: SkippingSession(self))
    with pytest.raises(CharacterizeError, match="skipped a command in probe0"):
        Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    assert fake.rounds == ["probe0"]


# rounds that take only some pin pairs

def two_pair_run(monkeypatch, tmp_path, bump_a, bump_b, cap):
    """XOR2xp5 with a miss on each pin pair; a round of one pair costs 16 points and a reserve of 72."""
    def answer(name, label, first):
        values = flat_surface()(name, label, first)
        if point_of(label) == (110.0, 0.9) and " state " in label:
            values["d1"] += (bump_a if "arc A->Y" in label else bump_b if "arc B->Y" in label else 0.0) * 1e-12
        return values
    fake, characterizer, _ = checked_run(monkeypatch, tmp_path, answer, cell="XOR2xp5_ASAP7_75t_L", cap=cap)
    rounds = [name.split("-")[0] for name in fake.rounds]
    grown = sorted(pin for (output, pin), grid in characterizer.grids.items() if len(grid[0]) > len(CHECK_SLEWS))
    return list(dict.fromkeys(rounds)), grown, characterizer


# probe 4, grid 48, pin run 4 and a first check of 12 transients come before the first round
BEFORE_ROUND = 4 + 48 + 4 + 12


@pytest.mark.parametrize("bumps, first", [((3.0, 6.0), "B"), ((6.0, 3.0), "A")])
def test_round_takes_the_worst_pair_first(monkeypatch, tmp_path, bumps, first):
    cap = BEFORE_ROUND + 16 + check_reserve(2)
    rounds, grown, _ = two_pair_run(monkeypatch, tmp_path, *bumps, cap)
    assert grown == [first], f"misses {bumps} grew {grown}"
    assert "refine0_0" in rounds and "refine1_0" not in rounds


def test_round_with_no_pair_inside_the_cap_is_not_taken(monkeypatch, tmp_path):
    cap = BEFORE_ROUND + 16 + check_reserve(2) - 1
    rounds, grown, characterizer = two_pair_run(monkeypatch, tmp_path, 3.0, 6.0, cap)
    assert grown == [] and rounds == ["probe0", "grid0", "pins0", "check0_0"]
    assert characterizer.interval_frame().query("final")["ratio"].max() > 1.0


@pytest.mark.parametrize("extra, both", [(0, True), (-1, False)])
def test_pair_left_out_is_refined_in_the_next_round(monkeypatch, tmp_path, extra, both):
    # after one pair's round and its check of 8 transients, the other pair needs 16 points and 72 in reserve
    cap = BEFORE_ROUND + 16 + 8 + 16 + check_reserve(2) + extra
    rounds, grown, characterizer = two_pair_run(monkeypatch, tmp_path, 3.0, 6.0, cap)
    assert grown == (["A", "B"] if both else ["B"])
    assert ("refine1_0" in rounds) == both
    final = characterizer.interval_frame().query("final")
    assert (final["ratio"].max() < 0.8) == both


# pin capacitance figures of the pin run

def test_pin_figures_from_the_charges_by_hand(monkeypatch, tmp_path):
    install(monkeypatch)
    _, pincaps = Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    [row] = pincaps.to_dict("records")

    # full: q over the swing; delay: q over half of it; slew: q over 0.8 of it
    assert (row["rise_full"], row["fall_full"]) == (pytest.approx(0.30), pytest.approx(0.28))
    assert (row["rise_delay"], row["fall_delay"]) == (pytest.approx(0.22), pytest.approx(0.24))
    assert (row["rise_slew"], row["fall_slew"]) == (pytest.approx(0.2625), pytest.approx(0.275))
    assert (row["slew_ps"], row["load_ff"]) == (20.0, 0.36)


def test_pin_charge_windows_follow_the_ramp(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    commands = "\n".join(fake.commands)
    second = next(line for line in commands.splitlines() if line.startswith("meas tran q2 "))
    second_ps = float(second.split("from=")[1].split("p")[0])

    # the 20 ps ramp runs 0 to 100% in 25 ps from 10 ps
    assert "meas tran qdelay1 integ i(va) from=10p to=22.5p" in commands
    assert "meas tran qslew1 integ i(va) from=12.5p to=32.5p" in commands
    assert f"meas tran qdelay2 integ i(va) from={second_ps:g}p to={second_ps + 12.5:g}p" in commands
    assert f"meas tran qslew2 integ i(va) from={second_ps + 2.5:g}p to={second_ps + 22.5:g}p" in commands


@pytest.mark.parametrize("missing", ["qdelay1", "qslew2"])
def test_pin_figure_missing_runs_again(monkeypatch, tmp_path, missing):
    calls = []

    def answer(name, label, first):
        if name == "pins0":
            calls.append(name)
            return {missing: None}
        return {}

    fake = install(monkeypatch, answer)
    Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    assert calls and fake.rounds == ["probe0", "grid0", "pins0", "pins1"]


def test_pins_only_runs_the_probe_and_the_pin_points(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    setup = make_setup("NAND2xp33_ASAP7_75t_SL", pins_only=True)
    measures, pincaps = Characterizer(setup, tmp_path).run()
    assert sorted({name.split("-")[0] for name in fake.rounds}) == ["pins0", "probe0"]
    assert sorted(pincaps["pin"]) == ["A", "B"]
    assert set(zip(measures["slew_ps"], measures["load_ff"])) == {(20.0, 0.36)}


def test_pins_only_with_an_interval_check_fails():
    with pytest.raises(CharacterizeError, match="committed grid"):
        make_setup("INVx1_ASAP7_75t_R", check=True, pins_only=True)


def test_pin_run_is_its_own_transient_at_the_fine_step(monkeypatch, tmp_path):
    fake = install(monkeypatch)
    Characterizer(make_setup("INVx1_ASAP7_75t_R"), tmp_path).run()
    pins = [run for run in fake.runs if run[0] == "pins0"]
    grid = [run for run in fake.runs if run[0] == "grid0"]
    assert [run[4] for run in pins] == [measure.PIN_STEP_PS]
    assert all(run[4] > measure.PIN_STEP_PS for run in grid)
    assert "q1" in fake.commands[[name for name in fake.rounds].index("pins0")]
    assert all("meas tran q1 " not in commands for name, commands in zip(fake.rounds, fake.commands)
               if name != "pins0")
