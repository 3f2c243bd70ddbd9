import json
from pathlib import Path

import pytest

from oswirepath.cells.characterize import count_cap
from oswirepath.cli import main

CELL = "INVx1_ASAP7_75t_R"
AOI22 = "AOI22xp33_ASAP7_75t_SL"
FAX1 = "FAx1_ASAP7_75t_R"


def write_stats(build: Path, cell: str, transients: int, **changes):
    folder = build / cell
    folder.mkdir(parents=True)
    stats = {"transients": transients, "grid_points": 104, "rounds": 4, "processes": 5,
             "cpu_seconds": 12.5, "wall_seconds": 13.0, **changes}
    (folder / "stats.json").write_text(json.dumps(stats))


def bench(build: Path, *cells: str):
    main(["bench", *cells, "--build", str(build)])


def test_caps():
    assert (count_cap(CELL), count_cap(AOI22), count_cap(FAX1)) == (1500, 3000, 4000)


@pytest.mark.parametrize("cell", [CELL, AOI22, FAX1])
def test_at_cap_passes(tmp_path, capsys, cell):
    write_stats(tmp_path, cell, count_cap(cell))
    bench(tmp_path, cell)
    assert "ok" in capsys.readouterr().out


@pytest.mark.parametrize("cell", [CELL, AOI22, FAX1])
def test_past_cap_fails(tmp_path, capsys, cell):
    write_stats(tmp_path, cell, count_cap(cell) + 1)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, cell)
    assert error.value.code != 0
    assert "over cap" in capsys.readouterr().out


def test_one_cell_over_cap_fails_the_run(tmp_path):
    write_stats(tmp_path, CELL, 50)
    write_stats(tmp_path, FAX1, 4001)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL, FAX1)
    assert error.value.code != 0


def test_missing_stats_fails(tmp_path, capsys):
    write_stats(tmp_path, CELL, 50)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL, FAX1)
    assert error.value.code != 0
    assert str(tmp_path / FAX1) in capsys.readouterr().err


@pytest.mark.parametrize("text", ['{"rounds": 4, "cpu_seconds": 1.0}', '{"transients": ',
                                  '{"transients": "many", "grid_points": 1, "processes": 1, "cpu_seconds": 1}',
                                  '{"transients": 10, "grid_points": 0, "processes": 1, "cpu_seconds": 1}'],
                         ids=["no transients", "cut short", "not a number", "no points"])
def test_garbled_stats_fails(tmp_path, capsys, text):
    (tmp_path / CELL).mkdir()
    (tmp_path / CELL / "stats.json").write_text(text)
    with pytest.raises(SystemExit) as error:
        bench(tmp_path, CELL)
    assert error.value.code != 0
    assert "stats.json" in capsys.readouterr().err


def test_columns_at_one_cell(tmp_path, capsys):
    # 130 transients over 104 points in 6.5 CPU s: ratio 1.25, 0.05 CPU s per transient
    write_stats(tmp_path, CELL, 130, cpu_seconds=6.5, processes=1)
    bench(tmp_path, CELL)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["cell", "transients", "points", "ratio", "procs", "CPU", "s", "CPU", "s/tr",
                                "cap", "verdict"]
    assert lines[1].split() == [CELL, "130", "104", "1.250", "1", "6.5", "0.050", "1500", "ok"]


def test_all_row_sums_the_cells(tmp_path, capsys):
    # 130 + 50 transients over 104 + 104 points in 6.5 + 1.5 CPU s
    write_stats(tmp_path, CELL, 130, cpu_seconds=6.5, processes=1)
    write_stats(tmp_path, AOI22, 50, cpu_seconds=1.5, processes=1)
    bench(tmp_path, CELL, AOI22)
    last = capsys.readouterr().out.splitlines()[-1].split()
    assert last == ["all", "180", "208", "0.865", "2", "8.0", "0.044"]
