import subprocess
from pathlib import Path

import pytest

from oswirepath import cli
from oswirepath.cells.header import read_timing_groups
from oswirepath.cells.liberty import _pair_span as pair_span
from oswirepath.tools import pending_rows

ROOT = Path(__file__).resolve().parent.parent
XOR = "XOR2xp5_ASAP7_75t_L"
COMMITTED = ROOT / "lib" / "cells" / f"{XOR}.lib"


class Stop(Exception):
    pass


@pytest.fixture
def seen(monkeypatch):
    setups = []

    class Recorder:
        def __init__(self, setup, folder):
            setups.append(setup)
            raise Stop

    monkeypatch.setattr(cli, "Characterizer", Recorder)
    return setups


def characterize(tmp_path, *more):
    cli.main(["characterize", XOR, "--out", str(tmp_path / "char"), *more])


def test_pairs_keep_only_their_states_and_grids(tmp_path, seen):
    with pytest.raises(Stop):
        characterize(tmp_path, "--grid", str(COMMITTED), "--pairs", "B->Y")
    [setup] = seen
    assert {(state.output, state.pin) for state in setup.states} == {("Y", "B")}
    assert len(setup.states) == 2
    assert list(setup.grids) == [("Y", "B")]
    assert setup.check is False


def fails(capsys, match, *arguments):
    with pytest.raises(SystemExit) as error:
        characterize(*arguments)
    assert error.value.code == 1
    assert match in capsys.readouterr().err


@pytest.mark.parametrize("text", ["B-Y", "->Y", "B->", ""])
def test_garbled_pair_fails(tmp_path, seen, capsys, text):
    fails(capsys, "PIN->OUTPUT", tmp_path, "--grid", str(COMMITTED), f"--pairs={text}")
    assert not seen


def test_unknown_pair_fails(tmp_path, seen, capsys):
    fails(capsys, "no pin pair C->Y", tmp_path, "--grid", str(COMMITTED), "--pairs", "B->Y", "C->Y")
    assert not seen


def test_pairs_need_the_committed_grid(tmp_path, seen, capsys):
    fails(capsys, "--pairs needs the committed grid", tmp_path, "--pairs", "B->Y")
    assert not seen


# the FAx1 fault's build, without its patch

FAX1 = "FAx1_ASAP7_75t_R"
FAX1_COMMITTED = ROOT / "lib" / "cells" / f"{FAX1}.lib"
REBUILT_SHARE = 0.01
REBUILT_PS = 0.5


def test_fax1_build_names_its_pair_and_keeps_the_rest():
    plan = subprocess.run(["make", "-n", f"rechar-{FAX1}"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "--pairs 'CI->CON'" in plan
    assert f"--keep lib/cells/{FAX1}.lib" in plan


FAX1_ROW = f"oswirepath:liberty:{FAX1}/tt/present"


# While FAx1 R is left out of the library, its row in signoff/pending says so, and this test
# fails for want of a committed file. strict makes it fail CI as soon as it can pass.
@pytest.mark.xfail(FAX1_ROW in pending_rows(ROOT / "signoff" / "pending"), strict=True,
                   reason=f"FAx1 R is left out of the library ({FAX1_ROW} in signoff/pending)")
def test_fax1_build_reproduces_the_committed_file(tmp_path):
    assert FAX1_COMMITTED.exists(), f"{FAX1} is not in the library, so its fault's build cannot be checked"
    char, built = tmp_path / "char", tmp_path / f"{FAX1}.lib"
    cli.main(["characterize", FAX1, "--out", str(char), "--grid", str(FAX1_COMMITTED), "--pairs", "CI->CON"])
    cli.main(["liberty", FAX1, "--char", str(char), "--out", str(built), "--keep", str(FAX1_COMMITTED)])

    old, new = FAX1_COMMITTED.read_text().splitlines(), built.read_text().splitlines()
    old_groups = read_timing_groups(FAX1_COMMITTED, FAX1)
    new_groups = read_timing_groups(built, FAX1)
    assert [(g.output, g.related, g.when) for g in new_groups] == [(g.output, g.related, g.when) for g in old_groups]
    worst = 0.0
    for before, after in zip(old_groups, new_groups):
        if (after.output, after.related) != ("CON", "CI"):
            assert after == before, f"{after.related}->{after.output} when {after.when} changed"
            continue
        for name, (slews, loads, values) in after.tables.items():
            assert (slews, loads) == before.tables[name][:2]
            for row_after, row_before in zip(values, before.tables[name][2]):
                for value, committed in zip(row_after, row_before):
                    gap = abs(value - committed)
                    assert gap <= max(REBUILT_SHARE * abs(committed), REBUILT_PS), \
                        f"CI->CON when {after.when} {name}: {value} ps against {committed} ps"
                    worst = max(worst, gap)
    # every line outside the CI->CON groups, pin capacitances included, is the committed one
    (old_first, old_last), (new_first, new_last) = (pair_span(lines, "CON", "CI", FAX1) for lines in (old, new))
    assert new[1:new_first] + new[new_last:] == old[1:old_first] + old[old_last:]
    print(f"{FAX1} CI->CON rebuilt, worst gap {worst:.3f} ps")
