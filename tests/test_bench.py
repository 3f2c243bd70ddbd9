import json
from pathlib import Path

import pytest

from oswirepath.cli import main

CELL = "INVx1_ASAP7_75t_R"
FAX1 = "FAx1_ASAP7_75t_R"


def write_stats(build: Path, cell: str, transients: int):
    folder = build / cell
    folder.mkdir(parents=True)
    (folder / "stats.json").write_text(json.dumps(
        {"transients": transients, "rounds": 4, "processes": 5, "cpu_seconds": 12.5, "wall_seconds": 13.0}))


def bench(build: Path, *cells: str, cap: int = 100, cap_fax1: int = 3000):
    main(["bench", *cells, "--build", str(build), "--cap", str(cap), "--cap-fax1", str(cap_fax1)])


def test_at_cap_passes(tmp_path, capsys):
    write_stats(tmp_path, CELL, 100)
    bench(tmp_path, CELL)
    assert "ok" in capsys.readouterr().out


def test_past_cap_fails(tmp_path, capsys):
    write_stats(tmp_path, CELL, 101)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL)
    assert error.value.code != 0
    assert "over cap" in capsys.readouterr().out


def test_fax1_uses_its_own_cap(tmp_path):
    write_stats(tmp_path, FAX1, 3000)
    bench(tmp_path, FAX1, cap=100, cap_fax1=3000)

    with pytest.raises(SystemExit) as error:
        bench(tmp_path, FAX1, cap=5000, cap_fax1=2999)
    assert error.value.code != 0


def test_other_cell_ignores_fax1_cap(tmp_path):
    write_stats(tmp_path, CELL, 101)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL, cap=100, cap_fax1=3000)
    assert error.value.code != 0


def test_one_cell_over_cap_fails_the_run(tmp_path):
    write_stats(tmp_path, CELL, 50)
    write_stats(tmp_path, FAX1, 3001)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL, FAX1)
    assert error.value.code != 0


def test_missing_stats_fails(tmp_path, capsys):
    write_stats(tmp_path, CELL, 50)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL, FAX1)
    assert error.value.code != 0
    assert str(tmp_path / FAX1) in capsys.readouterr().err


@pytest.mark.parametrize("text", ['{"rounds": 4, "cpu_seconds": 1.0}', '{"transients": '],
                         ids=["no transients", "cut short"])
def test_garbled_stats_fails(tmp_path, capsys, text):
    (tmp_path / CELL).mkdir()
    (tmp_path / CELL / "stats.json").write_text(text)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL)
    assert error.value.code != 0
    assert "stats.json" in capsys.readouterr().err
