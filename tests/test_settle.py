import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oswirepath.cells.measure import tran_stop_ps

CASE = Path(__file__).resolve().parent / "cases" / "settle_short.sp"
SETTLE_PS, STEP_PS = 5641.09, 2.0


def run(deck: str, folder: Path) -> dict[str, str]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "deck.sp"
    path.write_text(deck)
    output = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=60).stdout
    [line] = [line for line in output.splitlines() if line.startswith("@ ")]
    words = line.split()[1:]
    values, name = {}, None
    for word in words:
        if word in ("s2", "short"):
            name = word
            values[name] = ""
        else:
            values[name] = word
    return values


def test_settle_at_the_stop_fails_where_the_last_point_lands_short(tmp_path):
    values = run(CASE.read_text(), tmp_path)
    assert values["s2"] == ""
    assert float(values["short"]) > 0


def test_settle_inside_the_run_margin_is_measured(tmp_path):
    stop = tran_stop_ps(SETTLE_PS, STEP_PS)
    assert stop - SETTLE_PS >= 4 * STEP_PS
    deck = re.sub(r"^tran .*$", f"tran {STEP_PS:g}p {stop:.6g}p 0 {STEP_PS:g}p", CASE.read_text(), flags=re.M)
    values = run(deck, tmp_path)
    assert float(values["s2"]) == pytest.approx(0.7, abs=1e-3)
