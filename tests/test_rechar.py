from pathlib import Path

import pytest

from oswirepath import cli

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
