import math
import re
from pathlib import Path

import pytest

from oswirepath.cells.mapping import MappingError, instances, map_design, prove_equivalent, worst_path
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ADDER = CASES / "adder4.v"
HALF_ADDER = CASES / "half_adder.v"

XOR_FUNCTION = 'function : "(A * !B) + (!A * B)";'
XNOR_FUNCTION = 'function : "(A * B) + (!A * !B)";'


def library_cells(liberty: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", liberty.read_text(), re.MULTILINE))


@pytest.fixture(scope="module", params=["R", "L", "SL"])
def mapped(request, tmp_path_factory):
    flavour = request.param
    folder = tmp_path_factory.mktemp(f"map_{flavour}")
    library = flavour_library(flavour, folder)
    return flavour, library, map_design(ADDER, "adder4", library, folder / "map")


def test_maps_to_own_cells(mapped):
    flavour, library, netlist = mapped
    cells = library_cells(library)
    used = instances(netlist)

    assert cells and all(name.endswith(f"_ASAP7_75t_{flavour}") for name in cells)
    assert sum(used.values()) > 0
    assert set(used) <= cells, f"cells from outside the library: {sorted(set(used) - cells)}"


def test_mapped_adder_is_equivalent(mapped):
    _, library, netlist = mapped
    prove_equivalent(ADDER, "adder4", netlist, library, netlist.parent)


def test_sta_times_mapped_adder(mapped):
    _, library, netlist = mapped
    path = worst_path(library, netlist, "adder4", netlist.parent / "sta")

    assert path.startpoint and path.endpoint
    assert math.isfinite(path.arrival_ps) and path.arrival_ps > 0


# ABC puts the adder's XOR2 cells in pairs on every sum bit, so an XNOR read in their place
# cancels out there. We map the half adder, whose sum is one XOR2, with the true library and
# prove it against a copy whose XOR2xp5 function reads as XNOR, which must fail.
def test_xnor_function_fails_proof(tmp_path):
    library = flavour_library("R", tmp_path)
    text = library.read_text()
    assert text.count(XOR_FUNCTION) == 1
    mutated = tmp_path / "oswirepath_R_xnor.lib"
    mutated.write_text(text.replace(XOR_FUNCTION, XNOR_FUNCTION))

    netlist = map_design(HALF_ADDER, "half_adder", library, tmp_path / "map")
    assert instances(netlist)["XOR2xp5_ASAP7_75t_R"] == 1

    prove_equivalent(HALF_ADDER, "half_adder", netlist, library, tmp_path / "map")
    with pytest.raises(MappingError, match="proof did fail"):
        prove_equivalent(HALF_ADDER, "half_adder", netlist, mutated, tmp_path / "map")


# the checks themselves, on canned tool output

STA_REPORT = """Startpoint: b[0] (input port clocked by virtual)
Endpoint: sum[3] (output port clocked by virtual)
Path Group: virtual
Path Type: max

 {arrival}   data arrival time
"""


def fake_tool(monkeypatch, folder: Path, name: str, output: str):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(output)
    script = folder / name
    script.write_text(f"#!/bin/sh\ncat {folder / 'report.txt'}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_canned_report_gives_its_arrival(monkeypatch, tmp_path):
    fake_tool(monkeypatch, tmp_path / "bin", "sta", STA_REPORT.format(arrival="133.419"))
    path = worst_path(tmp_path / "lib", tmp_path / "net.v", "adder4", tmp_path / "sta")
    assert (path.startpoint, path.endpoint, path.arrival_ps) == ("b[0]", "sum[3]", 133.419)


@pytest.mark.parametrize("output, problem", [
    (STA_REPORT.format(arrival="133.419") + "Warning: netlist.v line 3, module FOO not found.\n", "printed"),
    (STA_REPORT.format(arrival="13x.4"), "unreadable arrival"),
    ("Startpoint: b[0] (input port)\n", "no complete path"),
    ("", "no complete path"),
], ids=["warning", "garbled arrival", "no endpoint", "empty"])
def test_bad_sta_output_fails(monkeypatch, tmp_path, output, problem):
    fake_tool(monkeypatch, tmp_path / "bin", "sta", output)
    with pytest.raises(MappingError, match=problem):
        worst_path(tmp_path / "lib", tmp_path / "net.v", "adder4", tmp_path / "sta")


def test_missing_tool_fails(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(ADDER, "adder4", tmp_path / "lib", tmp_path / "map")
