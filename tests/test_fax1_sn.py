"""FAx1's SN tables are characterised with CON at a share of SN's load (section Arcs and side states
of the design notes): the deck loads CON so, the pin run loads it fully, and the written table
agrees with a direct run."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.arcs import (ArcError, arc_states, companion_loads, is_load_convention, load_convention,
                                  table_share)
from oswirepath.cells.characterize import CharacterizeError, Characterizer, Setup, output_loads
from oswirepath.cells.header import read_cell, read_header, read_timing_groups
from oswirepath.cells.measure import Point
from oswirepath.cells.netlist import read_subckts, write_flat

ROOT = Path(__file__).resolve().parent.parent
CELL = "FAx1_ASAP7_75t_R"
DIRECT = ROOT / "tests" / "cases" / "fax1_sn_direct.sp"
# the grid point of the kit comparison in the design notes' Arcs and side states section
SLEW_PS, LOAD_FF = 20.0, 5.76


@pytest.fixture(scope="module")
def setup(kit):
    liberty = kit.liberty(CELL)
    facts = read_cell(liberty, CELL)
    return Setup(cell=CELL, ports=["VSS", "VDD", "A", "B", "CI", "CON", "SN"], facts=facts,
                 header=read_header(liberty), slews=(5.0, 20.0), loads=(0.18, LOAD_FF), models=Path("7nm_TT.pm"),
                 osdi=Path("bsimcmg.osdi"), netlist=Path("cell.sp"), check=False)


def state(setup, output, pin, when):
    [found] = [s for s in setup.states if (s.output, s.pin, s.when) == (output, pin, when)]
    return found


def test_sn_deck_loads_con_with_the_share_of_the_points_load(setup, tmp_path):
    assert table_share(CELL) == 0.7
    characterizer = Characterizer(setup, tmp_path)
    point = Point(state(setup, "SN", "A", "(!B * CI)"), SLEW_PS, LOAD_FF)
    entry = characterizer._run_entry(0, point, 100.0, False)
    assert entry["loads"] == {"CON": "4.032", "SN": "5.76"}
    lines = characterizer.commands([entry]).splitlines()
    assert "alterparam load_con=4.032f" in lines and "alterparam load_sn=5.76f" in lines


def test_con_deck_leaves_sn_bare(setup, tmp_path):
    characterizer = Characterizer(setup, tmp_path)
    point = Point(state(setup, "CON", "A", "(!B * CI)"), SLEW_PS, LOAD_FF)
    lines = characterizer.commands([characterizer._run_entry(0, point, 100.0, False)]).splitlines()
    assert "alterparam load_con=5.76f" in lines and "alterparam load_sn=0f" in lines


def test_every_sn_state_loads_con_and_the_pin_run_loads_it_fully(setup, tmp_path):
    characterizer = Characterizer(setup, tmp_path)
    sn = [s for s in setup.states if s.output == "SN"]
    assert len(sn) == 12
    for point in [Point(s, SLEW_PS, LOAD_FF) for s in sn]:
        entry = characterizer._run_entry(0, point, 100.0, False)
        assert entry["loads"] == {"CON": "4.032", "SN": "5.76"}, point.label(CELL)
    pins = [p for p in characterizer.pin_points() if p.state.output == "SN"]
    assert len(pins) == 12
    for point in pins:
        entry = characterizer._run_entry(0, point, 100.0, True)
        assert entry["loads"]["CON"] == entry["loads"]["SN"] == f"{point.load:g}", point.label(CELL)


@pytest.mark.parametrize("share", [0.0, -0.1, 1.01])
def test_companion_share_outside_its_range_fails(share):
    with pytest.raises(ArcError, match="not in"):
        companion_loads(CELL, ("CON", "SN"), "SN", 5.76, share)


def test_other_cells_load_the_measured_output_alone():
    assert output_loads("INVx1_ASAP7_75t_R", ("Y",), "Y", 1.44) == {"Y": 1.44}
    assert output_loads("FAx1_ASAP7_75t_L", ("CON", "SN"), "CON", 1.44) == {"CON": 1.44, "SN": 0.0}


def test_unknown_output_fails():
    with pytest.raises(CharacterizeError, match="no output CON among SN"):
        output_loads("FAx1_ASAP7_75t_R", ("SN",), "SN", 1.0)


def test_written_cell_states_the_convention():
    lines = (ROOT / "lib" / "cells" / f"{CELL}.lib").read_text().splitlines()
    at = lines.index(f"  cell ({CELL}) {{")
    assert lines[at + 1] == "    " + load_convention(CELL)
    assert "CON at 0.7 of SN's load" in lines[at + 1] and "SN bare" in lines[at + 1]
    assert load_convention("INVx1_ASAP7_75t_R") is None


def _table_value(table, slew, load):
    slews, loads, rows = table
    return rows[slews.index(slew)][loads.index(load)]


@pytest.mark.ngspice
def test_written_table_agrees_with_a_direct_run(kit, tmp_path):
    # a deck of our own, apart from the characteriser's: A ramps up and down with B low and CI high,
    # so CON switches too, SN carries the point's load and CON the share of it
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = read_header(kit.liberty(CELL))
    flat = write_flat(kit.netlist("R"), [CELL], tmp_path / "flat.sp")
    assert read_subckts(flat.read_text())[CELL].ports == ["VSS", "VDD", "A", "B", "CI", "CON", "SN"]
    vdd = header.voltage
    ramp = SLEW_PS / 0.8
    deck = DIRECT.read_text().format(models=kit.models(), cells=flat, temp=f"{header.temperature:g}", vdd=f"{vdd:g}",
                                     ramp=f"{ramp:g}", hold="1000", cell=CELL, load=f"{LOAD_FF:g}",
                                     con_load=f"{table_share(CELL) * LOAD_FF:g}", stop="2400",
                                     half=f"{vdd / 2:g}")
    (tmp_path / "direct.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    output = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600).stdout
    [line] = [line for line in output.splitlines() if line.startswith("@ ")]
    rise, fall = (float(word) * 1e12 for word in line.split()[1:])

    [group] = [g for g in read_timing_groups(ROOT / "lib" / "cells" / f"{CELL}.lib", CELL)
               if (g.output, g.related, g.when) == ("SN", "A", "(!B * CI)")]
    table_rise = _table_value(group.tables["cell_rise"], SLEW_PS, LOAD_FF)
    table_fall = _table_value(group.tables["cell_fall"], SLEW_PS, LOAD_FF)
    assert table_rise == pytest.approx(rise, rel=0.01), (table_rise, rise)
    assert table_fall == pytest.approx(fall, rel=0.01), (table_fall, fall)
    # CON bare gave some 73 and 63 ps and CON at SN's whole load some 134 and 139 ps, so the share
    # must land in between and clear of both
    assert 100 < rise < 125 and 100 < fall < 125, (rise, fall)


# the check line and the comment of a cell whose SN pairs were written again

from oswirepath.cells.arcs import arc_states as _arc_states
from oswirepath.cells.characterize import loads_follow_rule
from oswirepath.cells.liberty import LibertyError, spliced_check, splice_pairs
import pandas as pd

FIRST = "/* interval check: worst 0.620 of the bound over 980 judged values, check rounds 1 */"
EARLIER_RULE = "    /* SN arcs characterised with CON at SN's load; CON arcs with SN bare, as the kit's tables are */"


def test_spliced_check_keeps_the_first_check_and_each_other_record():
    sn = spliced_check(FIRST, "interval check: worst 0.700 of the bound over 500 judged values, check rounds 2",
                       "A->SN, B->SN, CI->SN", "c.lib")
    assert sn == ("/* interval check: worst 0.700 of the bound over 500 judged values, check rounds 2 on A->SN, B->SN, "
                  "CI->SN; earlier run on every pair: worst 0.620 of the bound over 980 judged values, check rounds 1 */")
    con = spliced_check(sn, "interval check: worst 0.300 of the bound over 40 judged values, check rounds 1", "CI->CON",
                        "c.lib")
    assert con == ("/* interval check: worst 0.300 of the bound over 40 judged values, check rounds 1 on CI->CON; "
                   "worst 0.700 of the bound over 500 judged values, check rounds 2 on A->SN, B->SN, CI->SN; "
                   "earlier run on every pair: worst 0.620 of the bound over 980 judged values, check rounds 1 */")
    again = spliced_check(con, "interval check: worst 0.500 of the bound over 400 judged values, check rounds 1",
                          "A->SN, B->SN, CI->SN", "c.lib")
    assert "check rounds 2 on A->SN" not in again and "on CI->CON;" in again and again.endswith("check rounds 1 */")


@pytest.mark.parametrize("committed, check, match", [
    ("/* generated by x */", "interval check: worst 1", "not an interval check line"),
    (FIRST, "worst 1", "check line is garbled"),
    ("/* interval check: worst 1 on; earlier run on every pair: worst 2 */", "interval check: worst 3",
     "names no pin pairs"),
])
def test_garbled_check_line_fails(committed, check, match):
    with pytest.raises(LibertyError, match=match):
        spliced_check(committed, check, "A->SN", "c.lib")


def _measures(kit, path, pairs):
    """The committed tables of the named pin pairs as measurement rows."""
    facts = read_cell(kit.liberty(CELL), CELL)
    states = {(s.output, s.pin, s.when): s for output in facts.outputs
              for s in _arc_states(facts.functions[output], output)}
    rows = []
    for group in read_timing_groups(path, CELL):
        if (group.related, group.output) not in pairs or group.when == "default":
            continue
        state = states[(group.output, group.related, group.when)]
        slews, loads, _ = group.tables["cell_rise"]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                rows.append({"cell": CELL, "output": state.output, "pin": state.pin, "when": state.when,
                             "sdf_cond": state.sdf_cond, "sense": state.sense, "slew_ps": slew, "load_ff": load,
                             **{q: group.tables[q][2][i][j] for q in
                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
    return facts, pd.DataFrame(rows)


def _without_comments(path):
    return "\n".join(line for line in path.read_text().splitlines() if not is_load_convention(line)) + "\n"


@pytest.mark.parametrize("pairs, written", [
    ({("A", "SN"), ("B", "SN"), ("CI", "SN")}, True),
    ({("CI", "CON")}, False),
])
def test_comment_comes_in_only_with_every_sn_pair(kit, pairs, written):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    comment = "    " + load_convention(CELL)
    facts, measures = _measures(kit, path, pairs)
    spliced = splice_pairs(_without_comments(path), facts, measures, "c.lib", "a test").splitlines()
    assert (comment in spliced) == written
    if written:
        assert spliced[spliced.index(f"  cell ({CELL}) {{") + 1] == comment


def test_some_sn_pairs_into_a_cell_without_the_rule_fail(kit):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    facts, measures = _measures(kit, path, {("A", "SN")})
    with pytest.raises(LibertyError, match="no output-load rule, and a run on A->SN alone"):
        splice_pairs(_without_comments(path), facts, measures, "c.lib", "a test")


def test_an_earlier_rule_anywhere_in_the_cell_is_replaced_once(kit):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    lines = _without_comments(path).splitlines()
    at = lines.index(f"  cell ({CELL}) {{") + 2
    moved = "\n".join(lines[:at] + [EARLIER_RULE] + lines[at:]) + "\n"
    facts, measures = _measures(kit, path, {("A", "SN"), ("B", "SN"), ("CI", "SN")})
    spliced = splice_pairs(moved, facts, measures, "c.lib", "a test").splitlines()
    assert [line for line in spliced if is_load_convention(line)] == ["    " + load_convention(CELL)]
    twice = "\n".join(lines[:at] + [EARLIER_RULE, EARLIER_RULE] + lines[at:]) + "\n"
    with pytest.raises(LibertyError, match="2 output-load comments"):
        splice_pairs(twice, facts, measures, "c.lib", "a test")


@pytest.mark.parametrize("pairs, replaced", [
    ({("A", "SN"), ("B", "SN"), ("CI", "SN")}, True),
    ({("CI", "CON")}, False),
])
def test_earlier_rule_is_replaced_only_by_every_sn_pair(kit, pairs, replaced):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    comment = "    " + load_convention(CELL)
    earlier = path.read_text().replace(comment, EARLIER_RULE)
    facts, measures = _measures(kit, path, pairs)
    spliced = splice_pairs(earlier, facts, measures, "c.lib", "a test").splitlines()
    assert (comment in spliced, EARLIER_RULE in spliced) == (replaced, not replaced)


def test_some_sn_pairs_under_an_earlier_rule_fail(kit):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    earlier = path.read_text().replace("    " + load_convention(CELL), EARLIER_RULE)
    facts, measures = _measures(kit, path, {("A", "SN")})
    with pytest.raises(LibertyError, match="cannot change that rule"):
        splice_pairs(earlier, facts, measures, "c.lib", "a test")


def test_comment_stays_through_a_con_splice(kit):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    facts, measures = _measures(kit, path, {("CI", "CON")})
    spliced = splice_pairs(path.read_text(), facts, measures, "c.lib", "a test").splitlines()
    assert spliced.count("    " + load_convention(CELL)) == 1


def _commands(folder, con_load, name="grid0"):
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.cmd").write_text(
        f"* {CELL}: {name}, commands\n"
        f"* {CELL} arc A->CON state (!B * CI) point slew 20 ps load 5.76 fF\n"
        "alterparam load_con=5.76f\nalterparam load_sn=0f\nreset\n"
        f"* {CELL} arc A->SN state (!B * CI) point slew 20 ps load 5.76 fF\n"
        f"alterparam load_con={con_load}f\nalterparam load_sn=5.76f\nreset\n")
    return folder


@pytest.mark.parametrize("con", ["4.032", "4.03203", "4.03197"])
def test_run_that_loads_con_with_the_share_passes(tmp_path, con):
    assert loads_follow_rule(_commands(tmp_path / "run", con), CELL) == 1


@pytest.mark.parametrize("con, match", [("0", "CON at 0 fF and SN at 5.76 fF"), ("5.76", "CON at 5.76 fF"),
                                        ("4.03205", "CON at 4.03205 fF"), ("4.03195", "CON at 4.03195 fF"),
                                        ("x", "CON at x fF")])
def test_run_that_leaves_con_off_the_share_fails(tmp_path, con, match):
    with pytest.raises(CharacterizeError, match=match):
        loads_follow_rule(_commands(tmp_path / "run", con), CELL)


def test_each_kind_of_command_file_is_held_to_its_share(tmp_path):
    folder = _commands(tmp_path / "run", "4.032")
    _commands(folder, "5.76", name="pins0")
    _commands(folder, "5.76", name="probe0-3")
    _commands(folder, "4.032", name="probe_share0")
    _commands(folder, "4.032", name="check1_0-2")
    assert loads_follow_rule(folder, CELL) == 3
    _commands(folder, "4.032", name="pins1")
    with pytest.raises(CharacterizeError, match="pins1.cmd runs A->SN with CON at 4.032 fF .* takes 1 of it"):
        loads_follow_rule(folder, CELL)
    (folder / "pins1.cmd").unlink()
    _commands(folder, "5.76", name="refine1_0")
    with pytest.raises(CharacterizeError, match="refine1_0.cmd runs A->SN with CON at 5.76 fF"):
        loads_follow_rule(folder, CELL)
    (folder / "refine1_0.cmd").unlink()
    _commands(folder, "4.032", name="other0")
    with pytest.raises(CharacterizeError, match="other0.cmd is no piped command file"):
        loads_follow_rule(folder, CELL)


def test_full_runs_alone_measure_no_table(tmp_path):
    folder = _commands(tmp_path / "run", "5.76", name="pins0")
    _commands(folder, "5.76", name="probe0")
    with pytest.raises(CharacterizeError, match="no table run in .* measures SN"):
        loads_follow_rule(folder, CELL)


def test_run_without_its_reset_fails(tmp_path):
    folder = _commands(tmp_path / "run", "4.032")
    text = (folder / "grid0.cmd").read_text()
    (folder / "grid0.cmd").write_text(text.replace("alterparam load_sn=0f\nreset\n", "alterparam load_sn=0f\n"))
    with pytest.raises(CharacterizeError, match="starts A->SN before the run of A->CON is reset"):
        loads_follow_rule(folder, CELL)
    (folder / "grid0.cmd").write_text(text.rsplit("reset", 1)[0])
    with pytest.raises(CharacterizeError, match="ends before the run of A->SN is reset"):
        loads_follow_rule(folder, CELL)


def test_negative_loads_fail(tmp_path):
    folder = _commands(tmp_path / "run", "-4.032")
    (folder / "grid0.cmd").write_text((folder / "grid0.cmd").read_text().replace("load_sn=5.76f", "load_sn=-5.76f"))
    with pytest.raises(CharacterizeError, match="CON at -4.032 fF and SN at -5.76 fF"):
        loads_follow_rule(folder, CELL)


@pytest.mark.parametrize("load", [0.001, 0.0268067, 0.18, 5.76, 46.08, 500.0])
def test_the_characterisers_own_commands_pass(setup, tmp_path, load):
    characterizer = Characterizer(setup, tmp_path)
    point = Point(state(setup, "SN", "A", "(!B * CI)"), SLEW_PS, load)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "grid0.cmd").write_text(characterizer.commands([characterizer._run_entry(0, point, 100.0, False)]))
    assert loads_follow_rule(folder, CELL) == 1


def test_a_run_of_con_pairs_alone_probes_once(setup, tmp_path, monkeypatch):
    from dataclasses import replace
    con = replace(setup, states=[s for s in setup.states if s.output == "CON"],
                  grids={pair: grid for pair, grid in setup.grids.items() if pair[0] == "CON"})
    characterizer = Characterizer(con, tmp_path)
    names = []

    def simulate(points, holds, name, charge, attempt=0, full_companions=False):
        names.append(name)
        return [{"rise_transition": 10.0, "fall_transition": 12.0} for _ in points]
    monkeypatch.setattr(characterizer, "_simulate", simulate)
    characterizer.probe()
    assert names == ["probe0"]


def test_the_run_measures_its_grid_at_the_share_and_its_pins_fully(setup, tmp_path, monkeypatch):
    characterizer = Characterizer(setup, tmp_path)
    calls = []

    class Stop(Exception):
        pass

    def measure(points, name, charge):
        calls.append((name, sorted({characterizer._run_entry(0, point, 100.0, charge)["loads"]["CON"]
                                    for point in points if point.state.output == "SN"})))
        if name == "pins":
            raise Stop
        return {}
    monkeypatch.setattr(characterizer, "probe", lambda: None)
    monkeypatch.setattr(characterizer, "measure", measure)
    with pytest.raises(Stop):
        characterizer.run()
    assert calls == [("grid", ["0.126", "4.032"]), ("pins", ["0.18"])]


def test_probe_loads_con_fully_and_a_second_probe_takes_the_share(setup, tmp_path, monkeypatch):
    # the whole-load probe sets the windows, which the pin run takes too, and the share probe's
    # faster edges set the step of the SN states
    characterizer = Characterizer(setup, tmp_path)
    seen = {}

    def simulate(points, holds, name, charge, attempt=0, full_companions=False):
        seen[name] = [characterizer._run_entry(0, point, 100.0, charge, attempt, full_companions)["loads"]
                      for point in points]
        edge = 12.0 if full_companions else 9.0
        return [{"rise_transition": edge, "fall_transition": edge + 3.0} for _ in points]
    monkeypatch.setattr(characterizer, "_simulate", simulate)
    characterizer.probe()
    assert sorted(seen) == ["probe0", "probe_share0"]
    full = [loads for loads in seen["probe0"] if loads["SN"] != "0"]
    assert len(full) == 12 and all(loads["CON"] == loads["SN"] for loads in full)
    assert len(seen["probe_share0"]) == 12 and all(loads == {"CON": "4.032", "SN": "5.76"}
                                                   for loads in seen["probe_share0"])
    sn = [s for s in setup.states if s.output == "SN"]
    con = [s for s in setup.states if s.output == "CON"]
    assert {characterizer.edge_rate[s] for s in sn} == {9.0 / LOAD_FF}
    assert {characterizer.edge_rate[s] for s in con} == {12.0 / LOAD_FF}
    assert {characterizer.rate[s] for s in sn + con} == {3.0 * 15.0 / LOAD_FF}


def test_run_without_commands_or_sn_runs_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="no piped commands"):
        loads_follow_rule(tmp_path, CELL)
    folder = _commands(tmp_path / "run", "4.032")
    (folder / "grid0.cmd").write_text((folder / "grid0.cmd").read_text().split(f"* {CELL} arc A->SN")[0])
    with pytest.raises(CharacterizeError, match="no table run in .* measures SN"):
        loads_follow_rule(folder, CELL)


@pytest.mark.parametrize("extra", [["--pins-only"], ["--grid-only"], []], ids=["pins-only", "grid-only", "no grid"])
def test_check_takes_a_committed_grid_alone(tmp_path, capsys, extra):
    from oswirepath.cli import main
    grid = [] if not extra else ["--grid", str(ROOT / "lib" / "cells" / f"{CELL}.lib")]
    with pytest.raises(SystemExit):
        main(["characterize", CELL, "--out", str(tmp_path / "out"), "--check", *grid, *extra])
    assert "--check checks a committed grid" in capsys.readouterr().err
    assert not (tmp_path / "out" / "run").exists(), "a run started before the arguments were refused"
