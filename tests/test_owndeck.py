import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.arcs import NEGATIVE
from oswirepath.cells.netlist import write_flat
from oswirepath.paths.designs import read_design
from oswirepath.paths.owndeck import OwnDeckError, deck_text, pin_node
from oswirepath.paths.spef import network
from oswirepath.paths.wires import read_rc, scenario
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHORT = CASES / "owndeck" / "short_R.toml"
LONG = CASES / "designs" / "path_R_8_m1_200.toml"
MERGED = ROOT / "build" / "lib" / "oswirepath_R_tt.lib"
VDD = 0.7


@pytest.fixture(scope="module")
def rc(kit):
    return read_rc(kit.setrc)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return MERGED if MERGED.is_file() else flavour_library("R", tmp_path_factory.mktemp("libraries"))


@pytest.fixture(scope="module")
def designs(library):
    return {"short": read_design(SHORT, library), "long": read_design(LONG, library)}


@pytest.fixture(scope="module")
def flat(kit, designs, tmp_path_factory):
    cells = sorted({stage.cell for design in designs.values() for stage in design.stages})
    return write_flat(kit.netlist("R"), cells, tmp_path_factory.mktemp("flat") / "flat.sp")


def path_pins(design, start_edge: str = "rise") -> list[tuple[str, str]]:
    pins, edge = [("in", start_edge)], start_edge
    for stage in design.stages:
        pins.append((f"{stage.instance}/{stage.input}", edge))
        if stage.sense == NEGATIVE:
            edge = "fall" if edge == "rise" else "rise"
        pins.append((f"{stage.instance}/{stage.output}", edge))
    return pins + [("out", edge)]


def deck(design, library, flat, kit, rc, **changes) -> str:
    values = dict(vdd=VDD, temp_c=25.0, start_edge="rise", transition_ps=20.0, stop_ps=1000.0, limit_ps=1.0,
                  measures=[(f"m{index}", pin, edge) for index, (pin, edge) in enumerate(path_pins(design))])
    values.update(changes)
    return deck_text(design, library, flat, kit.models(), rc, scenario("rho4"), **values)


def elements(text: str, prefix: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


# wires

@pytest.mark.parametrize("name", ["short", "long"])
def test_net_totals_match_spef(designs, library, flat, kit, rc, name):
    design = designs[name]
    text = deck(design, library, flat, kit, rc)
    for wire in design.wire_plan():
        parasitics = network(wire, rc, scenario("rho4"))
        ohms = sum(float(words[3]) for words in elements(text, f"r{wire.net}_"))
        farads = sum(float(words[3]) for words in elements(text, f"c{wire.net}_"))
        assert ohms == pytest.approx(sum(value for _, _, value in parasitics.resistors), rel=1e-8), wire.net
        assert farads * 1e15 == pytest.approx(parasitics.total_capacitance, rel=1e-8), wire.net


def test_m1_200_um_by_hand(designs, library, flat, kit, rc):
    text = deck(designs["long"], library, flat, kit, rc)
    ohms = sum(float(words[3]) for words in elements(text, "rn1_"))
    assert ohms == pytest.approx(200 * rc.layer("M1")[0] * 1000, rel=1e-8)
    assert ohms == pytest.approx(14084, rel=1e-3), f"200 um of M1 gives {ohms} ohm"


def test_wire_ends_on_pin_nodes(designs, library, flat, kit, rc):
    resistors = elements(deck(designs["short"], library, flat, kit, rc), "rn2_")
    assert resistors[0][1] == "s2_Y" and resistors[-1][2] == "s3_B"


# stage pins

@pytest.mark.parametrize("swap", [False, True])
def test_side_input_levels(designs, library, flat, kit, rc, swap):
    design = designs["short"]
    if swap:
        first, second, third, *rest = design.stages
        design = replace(design, stages=(first, third, second, *rest))
    text = deck(design, library, flat, kit, rc, measures=[])
    assert "vs2_A s2_A 0 0.7" in text.splitlines(), "NAND2 side A = 1 is not at vdd"
    assert "vs3_A s3_A 0 0" in text.splitlines(), "XOR2 side A = 0 is not at 0"


def test_spare_output_drives_its_copy(designs, library, flat, kit, rc):
    text = deck(designs["short"], library, flat, kit, rc, measures=[])
    users = [line.split()[0] for line in text.splitlines() if "s4_SN" in line.split()]
    assert users == ["xs4", "rs4_SN_1"], f"s4_SN is on {users}"
    resistors = elements(text, "rs4_SN_")
    assert resistors[-1][2] == "s4_SN_load_A", f"the copy ends on {resistors[-1][2]}"
    receivers = [line for line in text.splitlines() if line.startswith("xs4_SN_load ")]
    assert receivers == ["xs4_SN_load vss vdd s4_SN_load_A s4_SN_load_Y INVx1_ASAP7_75t_R"]
    assert not [line for line in text.splitlines() if "s4_SN_load_Y" in line.split() and line not in receivers], \
        "the spare receiver's output is not left open"


# input ramp

@pytest.mark.parametrize("edge, ramp", [("rise", "pwl(0 0 25p 0.7)"), ("fall", "pwl(0 0.7 25p 0)")])
def test_ramp(designs, library, flat, kit, rc, edge, ramp):
    text = deck(designs["short"], library, flat, kit, rc, start_edge=edge, measures=[])
    assert f"vin in 0 {ramp}" in text.splitlines()


# errors

@pytest.mark.parametrize("fault, message", [
    ((".subckt NAND2xp33_ASAP7_75t_R ", ".subckt NAND3xp33_ASAP7_75t_R "), "NAND2xp33_ASAP7_75t_R .*faulty.sp"),
    (("INVx1_ASAP7_75t_R VSS VDD A Y", "INVx1_ASAP7_75t_R VSS VDD A Y EN"), "port EN of INVx1.*faulty.sp"),
    (("XOR2xp5_ASAP7_75t_R VSS VDD A B Y", "XOR2xp5_ASAP7_75t_R VSS VDD A2 B Y"), "A is not a port of XOR2xp5"),
], ids=["missing cell", "unknown port", "side input not a port"])
def test_flat_file_fault_fails(designs, library, flat, kit, rc, tmp_path, fault, message):
    text = flat.read_text()
    assert fault[0] in text
    faulty = tmp_path / "faulty.sp"
    faulty.write_text(text.replace(*fault))
    with pytest.raises(OwnDeckError, match=message):
        deck(designs["short"], library, faulty, kit, rc)


@pytest.mark.parametrize("changes, message", [
    (dict(measures=[("m", "s9/A", "rise")]), "s9/A"),
    (dict(start_edge="up"), "start edge"),
    (dict(measures=[("m", "s2/B", "up")]), "edge 'up'"),
    (dict(transition_ps=0.0), "transition"),
])
def test_bad_request_fails(designs, library, flat, kit, rc, changes, message):
    with pytest.raises(OwnDeckError, match=message):
        deck(designs["short"], library, flat, kit, rc, **changes)


def test_pin_node():
    assert [pin_node(pin) for pin in ("in", "out", "s3/A2")] == ["in", "out", "s3_A2"]
    with pytest.raises(OwnDeckError):
        pin_node("s3")


# simulation

@pytest.mark.ngspice
def test_deck_runs_in_ngspice(designs, library, flat, kit, rc, tmp_path):
    design = designs["short"]
    measures = [(f"m{index}", pin, edge) for index, (pin, edge) in enumerate(path_pins(design))]
    (tmp_path / "path.sp").write_text(deck(design, library, flat, kit, rc, measures=measures))
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "path.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    found = dict(re.findall(r"^(m\d+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    values = {name: float(found.get(name, "nan")) for name, _, _ in measures}
    assert all(math.isfinite(value) for value in values.values()), f"measurements: {found}"
    assert list(values.values()) == sorted(values.values()), f"arrivals out of order: {values}"
