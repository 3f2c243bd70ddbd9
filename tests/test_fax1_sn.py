"""FAx1's SN arcs are characterised with CON at SN's load, the kit's convention (section Arcs and
side states of the plan): the deck loads CON so, and the written table agrees with a direct run."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.arcs import arc_states, load_convention
from oswirepath.cells.characterize import CharacterizeError, Characterizer, Setup, output_loads
from oswirepath.cells.header import read_cell, read_header, read_timing_groups
from oswirepath.cells.measure import Point
from oswirepath.cells.netlist import read_subckts, write_flat

ROOT = Path(__file__).resolve().parent.parent
CELL = "FAx1_ASAP7_75t_R"
DIRECT = ROOT / "tests" / "cases" / "fax1_sn_direct.sp"
# the grid point of the kit comparison in the plan's Arcs and side states section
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


def test_sn_deck_loads_con_with_the_points_load(setup, tmp_path):
    characterizer = Characterizer(setup, tmp_path)
    point = Point(state(setup, "SN", "A", "(!B * CI)"), SLEW_PS, LOAD_FF)
    entry = characterizer._run_entry(0, point, 100.0, False)
    assert entry["loads"] == {"CON": "5.76", "SN": "5.76"}
    lines = characterizer.commands([entry]).splitlines()
    assert "alterparam load_con=5.76f" in lines and "alterparam load_sn=5.76f" in lines


def test_con_deck_leaves_sn_bare(setup, tmp_path):
    characterizer = Characterizer(setup, tmp_path)
    point = Point(state(setup, "CON", "A", "(!B * CI)"), SLEW_PS, LOAD_FF)
    lines = characterizer.commands([characterizer._run_entry(0, point, 100.0, False)]).splitlines()
    assert "alterparam load_con=5.76f" in lines and "alterparam load_sn=0f" in lines


def test_every_sn_state_and_the_pin_run_load_con(setup, tmp_path):
    characterizer = Characterizer(setup, tmp_path)
    sn = [s for s in setup.states if s.output == "SN"]
    assert len(sn) == 12
    for point in [Point(s, SLEW_PS, LOAD_FF) for s in sn] + [p for p in characterizer.pin_points() if p.state.output == "SN"]:
        entry = characterizer._run_entry(0, point, 100.0, point.slew == 20.0 and point.load == 0.18)
        assert entry["loads"]["CON"] == entry["loads"]["SN"] == f"{point.load:g}", point.label(CELL)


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
    assert "CON at SN's load" in lines[at + 1] and "SN bare" in lines[at + 1]
    assert load_convention("INVx1_ASAP7_75t_R") is None


def _table_value(table, slew, load):
    slews, loads, rows = table
    return rows[slews.index(slew)][loads.index(load)]


@pytest.mark.ngspice
def test_written_table_agrees_with_a_direct_run(kit, tmp_path):
    # a deck of our own, apart from the characteriser's: A ramps up and down with B low and CI high,
    # so CON switches too, and CON and SN each carry the point's load
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = read_header(kit.liberty(CELL))
    flat = write_flat(kit.netlist("R"), [CELL], tmp_path / "flat.sp")
    assert read_subckts(flat.read_text())[CELL].ports == ["VSS", "VDD", "A", "B", "CI", "CON", "SN"]
    vdd = header.voltage
    ramp = SLEW_PS / 0.8
    deck = DIRECT.read_text().format(models=kit.models(), cells=flat, temp=f"{header.temperature:g}", vdd=f"{vdd:g}",
                                     ramp=f"{ramp:g}", hold="1000", cell=CELL, load=f"{LOAD_FF:g}", stop="2400",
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
    # with CON bare the direct run gave some 73 and 63 ps; at SN's load the edge waits for CON
    assert rise > 110 and fall > 110, (rise, fall)


# the check line and the comment of a cell whose SN pairs were written again

from oswirepath.cells.arcs import arc_states as _arc_states
from oswirepath.cells.characterize import loads_follow_rule
from oswirepath.cells.liberty import LibertyError, spliced_check, splice_pairs
import pandas as pd

FIRST = "/* interval check: worst 0.620 of the bound over 980 judged values, check rounds 1 */"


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


@pytest.mark.parametrize("pairs, written", [
    ({("A", "SN"), ("B", "SN"), ("CI", "SN")}, True),
    ({("A", "SN")}, False),
    ({("CI", "CON")}, False),
])
def test_comment_comes_in_only_with_every_sn_pair(kit, pairs, written):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    comment = "    " + load_convention(CELL)
    bare = "\n".join(line for line in path.read_text().splitlines() if line != comment) + "\n"
    facts, measures = _measures(kit, path, pairs)
    spliced = splice_pairs(bare, facts, measures, "c.lib", "a test").splitlines()
    assert (comment in spliced) == written
    if written:
        assert spliced[spliced.index(f"  cell ({CELL}) {{") + 1] == comment


def test_comment_stays_through_a_con_splice(kit):
    path = ROOT / "lib" / "cells" / f"{CELL}.lib"
    facts, measures = _measures(kit, path, {("CI", "CON")})
    spliced = splice_pairs(path.read_text(), facts, measures, "c.lib", "a test").splitlines()
    assert spliced.count("    " + load_convention(CELL)) == 1


def _commands(folder, con_load):
    folder.mkdir(exist_ok=True)
    (folder / "grid0.cmd").write_text(
        f"* {CELL}: grid0, commands\n"
        f"* {CELL} arc A->CON state (!B * CI) point slew 20 ps load 5.76 fF\n"
        "alterparam load_con=5.76f\nalterparam load_sn=0f\nreset\n"
        f"* {CELL} arc A->SN state (!B * CI) point slew 20 ps load 5.76 fF\n"
        f"alterparam load_con={con_load}f\nalterparam load_sn=5.76f\nreset\n")
    return folder


def test_run_that_loads_con_like_sn_passes(tmp_path):
    assert loads_follow_rule(_commands(tmp_path / "run", "5.76"), CELL) == 1


@pytest.mark.parametrize("con, match", [("0", "CON at 0 fF and SN at 5.76 fF"), ("5.75", "CON at 5.75 fF")])
def test_run_that_leaves_con_off_sns_load_fails(tmp_path, con, match):
    with pytest.raises(CharacterizeError, match=match):
        loads_follow_rule(_commands(tmp_path / "run", con), CELL)


def test_run_without_commands_or_sn_runs_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="no piped commands"):
        loads_follow_rule(tmp_path, CELL)
    folder = _commands(tmp_path / "run", "5.76")
    (folder / "grid0.cmd").write_text((folder / "grid0.cmd").read_text().split(f"* {CELL} arc A->SN")[0])
    with pytest.raises(CharacterizeError, match="no run in .* measures SN"):
        loads_follow_rule(folder, CELL)


@pytest.mark.parametrize("extra", [["--pins-only"], ["--grid-only"], []], ids=["pins-only", "grid-only", "no grid"])
def test_check_takes_a_committed_grid_alone(tmp_path, capsys, extra):
    from oswirepath.cli import main
    grid = [] if not extra else ["--grid", str(ROOT / "lib" / "cells" / f"{CELL}.lib")]
    with pytest.raises(SystemExit):
        main(["characterize", CELL, "--out", str(tmp_path / "out"), "--check", *grid, *extra])
    assert "--check checks a committed grid" in capsys.readouterr().err
    assert not (tmp_path / "out" / "run").exists(), "a run started before the arguments were refused"
