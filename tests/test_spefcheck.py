import os
import subprocess
import sys
from pathlib import Path

import pytest

from oswirepath.paths import spefcheck
from oswirepath.paths.spefcheck import NetTotals, SpefCheckError, hand_totals, read_totals, run_bench
from oswirepath.paths.wires import read_rc

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "wires"


@pytest.fixture(scope="module")
def rc():
    return read_rc(Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "setRC.tcl")


def totals_of(name: str) -> dict[str, NetTotals]:
    path = CASES / name
    return read_totals(path.read_text(), str(path))


# totals and units

def test_totals_per_net():
    totals = totals_of("two_nets.spef.txt")

    assert sorted(totals) == ["n1", "n2"], f"nets read: {sorted(totals)}"
    assert totals["n1"].resistance_ohm == pytest.approx(50.0), f"n1 totals {totals['n1'].resistance_ohm} ohm"
    assert totals["n1"].capacitance_ff == pytest.approx(1.0), f"n1 totals {totals['n1'].capacitance_ff} fF"
    assert totals["n2"].resistance_ohm == pytest.approx(600.0), f"n2 totals {totals['n2'].resistance_ohm} ohm"
    assert totals["n2"].capacitance_ff == pytest.approx(3.0), f"n2 totals {totals['n2'].capacitance_ff} fF"


@pytest.mark.parametrize("name", ["two_nets_kohm.spef.txt", "two_nets_pf.spef.txt"])
def test_units_honoured(name):
    base, scaled = totals_of("two_nets.spef.txt"), totals_of(name)

    for net in ("n1", "n2"):
        assert scaled[net].resistance_ohm == pytest.approx(base[net].resistance_ohm, rel=1e-9), \
            f"{name} net {net}: {scaled[net].resistance_ohm} ohm, expected {base[net].resistance_ohm}"
        assert scaled[net].capacitance_ff == pytest.approx(base[net].capacitance_ff, rel=1e-9), \
            f"{name} net {net}: {scaled[net].capacitance_ff} fF, expected {base[net].capacitance_ff}"


# broken SPEF

@pytest.mark.parametrize("name, words", [
    ("no_r_unit.spef.txt", "no *R_UNIT"),
    ("unknown_unit.spef.txt", "GOHM"),
    ("no_end.spef.txt", "net n2 has no *END"),
    ("no_nets.spef.txt", "no nets"),
    ("coupling_cap.spef.txt", "capacitor line"),
])
def test_broken_spef_fails(name, words):
    with pytest.raises(SpefCheckError) as error:
        totals_of(name)
    assert words in str(error.value), f"{name}: message does not say {words!r}: {error.value}"


def test_garbled_number_fails_naming_line():
    path = CASES / "garbled_number.spef.txt"
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1) if "5x00" in line)

    with pytest.raises(SpefCheckError) as error:
        read_totals(path.read_text(), str(path))
    assert f"line {number}" in str(error.value), f"message does not name line {number}: {error.value}"


# hand calculation

def test_hand_totals_m2m3_rho5(rc):
    multiplier = 13.8 / 3.36
    resistance = (100 * 0.0462311 * multiplier + 100 * 0.0363251 * multiplier + 3 * 0.0172) * 1000
    capacitance = 100 * (0.184542 + 0.153955)
    hand = hand_totals(rc, "m2m3", "rho5", 200.0)

    assert hand.resistance_ohm == pytest.approx(resistance, rel=1e-9), \
        f"hand resistance {hand.resistance_ohm} ohm, computed {resistance}"
    assert hand.capacitance_ff == pytest.approx(capacitance, rel=1e-9), \
        f"hand capacitance {hand.capacitance_ff} fF, computed {capacitance}"


# the bench

def test_bench_on_flow_rc(rc, tmp_path):
    worst, lines = run_bench(rc, tmp_path)

    assert worst < 1e-6, f"worst error {worst}% on the flow RC:\n" + "\n".join(lines)
    assert len(lines) == 9, f"{len(lines)} lines, expected nine:\n" + "\n".join(lines)
    assert len({line.split(":")[0] for line in lines}) == 9, "a net appears twice:\n" + "\n".join(lines)


# Off by the given percent in resistance on two nets; every other net stays exact.
def skewed(errors_pct: dict[tuple[str, str, float], float]):
    real = spefcheck.hand_totals

    def hand(rc, group, scenario_name, length_um):
        totals = real(rc, group, scenario_name, length_um)
        percent = errors_pct.get((group, scenario_name, length_um), 0.0)
        return NetTotals(totals.resistance_ohm / (1 + percent / 100), totals.capacitance_ff)
    return hand


@pytest.mark.parametrize("first, last", [(2.0, 7.0), (7.0, 2.0)])
def test_bench_picks_worst_net(rc, tmp_path, monkeypatch, first, last):
    monkeypatch.setattr(spefcheck, "hand_totals",
                        skewed({("m1", "rho4", 0.162): first, ("m2m3", "rho5", 200.0): last}))
    worst, lines = run_bench(rc, tmp_path)

    assert worst == pytest.approx(7.0, rel=1e-6), \
        f"errors {first}% then {last}% give worst {worst}%, expected 7%:\n" + "\n".join(lines)


# command line

def run_cli(arguments: list[str], environ: dict[str, str]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "oswirepath.cli", *arguments], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=120)


def test_cli_prints_error_last(tmp_path):
    done = run_cli(["spef-bench", "--out", str(tmp_path)], dict(os.environ))
    assert done.returncode == 0, f"spef-bench exited {done.returncode}:\n{done.stderr}"

    last = done.stdout.strip().splitlines()[-1]
    assert last.startswith("hand_error_pct = "), f"last line is {last!r}"
    value = float(last.removeprefix("hand_error_pct = "))
    assert value < 1e-6, f"spef-bench reports {value}%"


def test_cli_fails_on_empty_flow_home(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    done = run_cli(["spef-bench", "--out", str(tmp_path / "out")], {**os.environ, "FLOW_HOME": str(empty)})

    assert done.returncode != 0, f"spef-bench passed with an empty FLOW_HOME:\n{done.stdout}"
    assert "FLOW_HOME" in done.stderr, f"message does not name FLOW_HOME: {done.stderr}"
