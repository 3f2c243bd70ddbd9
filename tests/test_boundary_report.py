import math
from pathlib import Path

import pandas as pd
import pytest

from oswirepath import cli
from oswirepath.cells.pinstudy import StudyKey
from oswirepath.paths import correlate
from oswirepath.study import boundary, boundary_report, elmore
from oswirepath.study.boundary import BoundaryError
from oswirepath.study.crossing import ABOVE, BELOW, INSIDE
from oswirepath.study.boundary_report import BOUNDARY_COLUMNS

ROOT = Path(__file__).resolve().parent.parent
DIGEST = "0123456789abcdef"
KEY = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho4")


def run_rows(key: StudyKey, wire_per_um: float) -> pd.DataFrame:
    """Bench rows whose wire delay grows with length over a gate delay of 10.5 ps."""
    rows = [{"key": key.name, "flavour": key.flavour, "driver": key.driver, "arc": "A->Y", "receiver": key.receiver,
             "pin": key.pin, "output": "Y", "when": "A", "load_ff": 0.18, "group": key.group, "scenario": key.scenario,
             "length_um": length, "driver_edge": edge, "gate_ps": 10.0 + (1.0 if edge == "fall" else 0.0),
             "wire_ps": wire_per_um * length, "driver_slew_ps": 8.0, "pin_slew_ps": 9.0}
            for length in (1.0, 10.0, 100.0, 1000.0) for edge in ("rise", "fall")]
    return pd.DataFrame(rows, columns=list(boundary.RUN_COLUMNS))


class FakePredictor:
    """Each model's boundary as given, the rest of the prediction fixed."""

    def __init__(self, lengths: dict[str, float]):
        self.lengths = lengths

    def boundary(self, model: str = "ramp") -> elmore.Prediction:
        return elmore.Prediction(gate_ps=10.0, wire_ps=10.0, effective_ff=0.1, drive_kohm=6.8, intercept_ps=6.3,
                                 source_ramp_ps=9.0, elmore_ps=12.0, lumped_gate_ps=12.1,
                                 length_um=self.lengths[model], wire_kohm=33.0, wire_ff=5e-8, pin_ff=0.25)


def row(key: StudyKey = KEY, wire_per_um: float = 0.105, lengths=None) -> dict:
    lengths = lengths or {"ramp": 110.0, "ceff": 80.0, "lumped": 100.0}
    return boundary_report.key_row(key, run_rows(key, wire_per_um), FakePredictor(lengths), DIGEST)


# one key

def test_key_row_by_hand():
    found = row()
    # the wire delay reaches 10.5 ps at 100 um exactly
    assert found["place"] == INSIDE
    assert found["boundary_um"] == pytest.approx(100.0)
    assert found["error_pct"] == pytest.approx(10.0)
    assert found["ceff_elmore_error_pct"] == pytest.approx(-20.0)
    assert found["lumped_elmore_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["multiplier"] == 1.0
    assert (found["shortest_gate_ps"], found["longest_wire_ps"]) == (10.5, pytest.approx(105.0))
    assert list(found) == list(BOUNDARY_COLUMNS)


def test_key_with_no_crossing_has_no_error_and_keeps_both_ends():
    found = row(wire_per_um=0.0100)
    assert found["place"] == ABOVE
    assert math.isnan(found["boundary_um"]) and math.isnan(found["error_pct"])
    assert (found["shortest_wire_ps"], found["longest_gate_ps"], found["longest_wire_ps"]) == \
        (pytest.approx(0.01), 10.5, pytest.approx(10.0))
    assert found["predicted_um"] == 110.0


def test_rho5_metal_1_multiplier():
    key = StudyKey("R", "INVx1", "NAND2xp33", "B", "m1", "rho5")
    assert row(key)["multiplier"] == pytest.approx(13.9 / 3.41)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_worst_error_keeps_its_sign_in_both_orders(order):
    frame = pd.DataFrame([row(lengths={"ramp": value, "ceff": 100.0, "lumped": 100.0}) for value in
                          (95.0, 88.0, 112.0)][::order])
    assert boundary_report.worst_error(frame) == pytest.approx(-12.0)


def test_worst_error_of_no_crossing_key_fails():
    frame = pd.DataFrame([row(wire_per_um=0.001)])
    with pytest.raises(BoundaryError, match="no key crosses inside"):
        boundary_report.worst_error(frame)


def test_worst_error_with_one_missing_fails():
    frame = pd.DataFrame([row(), row()])
    frame.loc[1, "error_pct"] = math.nan
    with pytest.raises(BoundaryError, match="has no prediction error"):
        boundary_report.worst_error(frame)


@pytest.mark.parametrize("place, length, text, end", [(INSIDE, 30.0, "30", None), (ABOVE, math.nan, "> 1000", 1000.0),
                                                       (BELOW, math.nan, "< 0.162", 0.162)],
                         ids=["inside", "above", "below"])
def test_page_text_of_each_place(place, length, text, end):
    found = {"place": place, "boundary_um": length}
    assert boundary_report.cell_text(found) == text
    if end is not None:
        assert boundary_report.end_um(found) == end


# the committed results

def committed(tmp_path: Path, rows=None, run: str = "abc1234") -> Path:
    frame = pd.DataFrame(rows or [row(), row(StudyKey("R", "BUFx8", "NAND2xp33", "B", "m1", "rho4"), 0.001)])
    path = tmp_path / "boundary.csv"
    boundary_report.write_csv(frame, path, run, DIGEST)
    return path


def test_committed_results_read_back(tmp_path):
    run, digest, frame = boundary_report.read_committed(committed(tmp_path))
    assert (run, digest, len(frame)) == ("abc1234", DIGEST, 2)
    assert list(frame["place"]) == [INSIDE, ABOVE]


def edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("change, match", [
    (lambda path: edit(path, "# generated by", "# made by"), "no stamp"),
    (lambda path: edit(path, ",10.5,", ",10.S,"), "garbled or missing shortest_gate_ps"),
    (lambda path: edit(path, "lumped_elmore_um", "lumped_um"), "columns"),
    (lambda path: edit(path, f",{DIGEST}\n", ",fedcba9876543210\n"), "library digests"),
    (lambda path: edit(path, "R-INVx1-NAND2xp33.B-m1-rho4,R", "R-BUFx8-NAND2xp33.B-m1-rho4,R"), "twice"),
    (lambda path: edit(path, ",above,", ",between,"), "place"),
    (lambda path: edit(path, ",inside,100,", ",inside,,"), "has no boundary_um"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "garbled|no rows"),
], ids=["stamp", "garbled number", "column", "digest", "key twice", "place", "missing boundary", "no rows"])
def test_garbled_committed_results_fail(tmp_path, change, match):
    path = committed(tmp_path)
    change(path)
    with pytest.raises(BoundaryError, match=match):
        boundary_report.read_committed(path)


def test_missing_committed_results_fail(tmp_path):
    with pytest.raises(BoundaryError, match="cannot read"):
        boundary_report.read_committed(tmp_path / "boundary.csv")


def test_a_key_above_the_range_with_a_boundary_fails(tmp_path):
    path = committed(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",above,,", ",above,900,")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BoundaryError, match="does not cross inside carries a boundary_um"):
        boundary_report.read_committed(path)


@pytest.mark.parametrize("written, fails", [(10.001, False), (10.004, True)], ids=["within", "just past"])
def test_an_error_column_must_follow_its_boundaries(tmp_path, written, fails):
    path = committed(tmp_path)
    frame = pd.read_csv(path, skiprows=1, keep_default_na=False, dtype={"when": str, "library_digest": str})
    frame.loc[0, "error_pct"] = f"{written:g}"
    boundary_report.write_csv(frame, path, "abc1234", DIGEST)
    if fails:
        with pytest.raises(BoundaryError, match="error_pct of R-INVx1"):
            boundary_report.read_committed(path)
    else:
        boundary_report.read_committed(path)


def test_complete_committed_results():
    keys = [KEY, StudyKey("R", "BUFx8", "NAND2xp33", "B", "m1", "rho4")]
    frame = pd.DataFrame([row()])
    with pytest.raises(BoundaryError, match="lacking R-BUFx8"):
        boundary_report.check_complete(frame, keys, "boundary.csv")
    with pytest.raises(BoundaryError, match="not a key R-INVx1"):
        boundary_report.check_complete(frame, keys[1:], "boundary.csv")
    boundary_report.check_complete(frame, keys[:1], "boundary.csv")


@pytest.mark.parametrize("share, problems", [(0.0009, 0), (0.0011, 1)], ids=["just inside", "just past"])
def test_sample_boundary_against_the_committed_one(share, problems):
    fresh = pd.DataFrame([row()])
    held = fresh.copy()
    held.loc[0, "boundary_um"] *= 1 + share
    assert len(boundary_report.check_sample(fresh, held)) == problems


@pytest.mark.parametrize("share, problems", [(0.000009, 0), (0.000011, 1)], ids=["just inside", "just past"])
def test_sample_prediction_against_the_committed_one(share, problems):
    fresh = pd.DataFrame([row()])
    held = fresh.copy()
    held.loc[0, "predicted_um"] *= 1 + share
    found = boundary_report.check_sample(fresh, held)
    assert len(found) == problems and all("predicted" in problem for problem in found)


def test_sample_place_or_key_against_the_committed_one():
    fresh = pd.DataFrame([row()])
    held = fresh.copy()
    held.loc[0, "place"] = ABOVE
    assert "committed above" in boundary_report.check_sample(fresh, held)[0]
    assert "not in the committed" in boundary_report.check_sample(fresh, held.assign(key="other"))[0]


def test_page_names_both_end_values_of_a_key_above_the_range(tmp_path):
    keys = [StudyKey("R", driver, "NAND2xp33", "B", group, scenario) for driver in ("INVx1", "BUFx8")
            for group in ("m1", "m2m3") for scenario in ("rho4", "rho5")]
    keys += [StudyKey("R", "INVx1", "FAx1", "B", "m1", "rho4")]
    frame = pd.DataFrame([row(key, 0.105 if key.driver == "INVx1" else 0.001) for key in keys])
    frame.loc[frame["receiver"] == "FAx1", "pin_ff"] = 1.7
    runs = pd.concat([run_rows(key, 0.1) for key in keys], ignore_index=True)
    paths = boundary_report.write_report(frame, runs, ROOT / "lib" / "cells", tmp_path, "abc1234", DIGEST, 20.0,
                                         {"cpu": 10, "transients": 16})
    text = paths[1].read_text()
    assert text.startswith(".. generated by oswirepath.study.boundary_report from run abc1234")
    line = next(line for line in text.splitlines() if line.startswith("R-BUFx8-NAND2xp33.B-m1-rho4 "))
    assert line.split()[1:] == ["above", "1000", "um", "10.5", "/", "0.001", "10.5", "/", "1", "110"]
    assert all(path.exists() for path in paths)


# the bench, its ngspice runs replaced

def fake_bench(monkeypatch, tmp_path, capsys, committed_path, runs, digest=DIGEST):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(correlate, "library_digest", lambda libraries: digest)
    monkeypatch.setattr(boundary, "run_key", lambda key, library, pins, folder, kit=None: runs(key))
    monkeypatch.setattr(elmore, "predictor", lambda key, library, rc, kit: FakePredictor(
        {"ramp": 105.0, "ceff": 90.0, "lumped": 150.0}))
    try:
        cli.main(["boundary-bench", "--out", str(tmp_path / "bench"), "--committed", str(committed_path)])
        status = 0
    except SystemExit as exit_:
        status = exit_.code
    return status, capsys.readouterr()


def sample_committed(tmp_path: Path, runs) -> Path:
    keys = boundary.library_keys(ROOT / "lib" / "cells")
    rows = [boundary_report.key_row(key, runs(key), FakePredictor({"ramp": 105.0, "ceff": 90.0, "lumped": 150.0}),
                                    DIGEST) for key in keys]
    return committed(tmp_path, rows)


def crossing_runs(key):
    return run_rows(key, 0.105)


def test_bench_prints_keys_judged_and_the_worst_size(monkeypatch, tmp_path, capsys):
    status, out = fake_bench(monkeypatch, tmp_path, capsys, sample_committed(tmp_path, crossing_runs), crossing_runs)
    assert status == 0, out.err
    assert "keys_judged = 8" in out.out
    assert "prediction_error_worst_pct = 5\n" in out.out


def test_bench_judging_no_key_fails(monkeypatch, tmp_path, capsys):
    def flat(key):
        return run_rows(key, 0.001)

    status, out = fake_bench(monkeypatch, tmp_path, capsys, sample_committed(tmp_path, flat), flat)
    assert status == 1
    assert "no key of the sample crosses inside the range" in out.err


def test_bench_with_results_of_other_libraries_fails(monkeypatch, tmp_path, capsys):
    status, out = fake_bench(monkeypatch, tmp_path, capsys, sample_committed(tmp_path, crossing_runs), crossing_runs,
                             digest="fedcba9876543210")
    assert status == 1
    assert "was made with libraries 0123456789abcdef" in out.err


def test_bench_with_a_key_that_has_no_result_fails(monkeypatch, tmp_path, capsys):
    def missing(key):
        if key.driver == "BUFx8":
            raise BoundaryError("no result line")
        return crossing_runs(key)

    status, out = fake_bench(monkeypatch, tmp_path, capsys, sample_committed(tmp_path, crossing_runs), missing)
    assert status == 1
    assert "R-BUFx8-NAND2xp33.B-m1-rho4: no result line" in out.err


def test_bench_against_a_committed_run_that_differs_fails(monkeypatch, tmp_path, capsys):
    path = sample_committed(tmp_path, lambda key: run_rows(key, 0.11))
    status, out = fake_bench(monkeypatch, tmp_path, capsys, path, crossing_runs)
    assert status == 1
    assert "boundary 100 um, committed" in out.err
