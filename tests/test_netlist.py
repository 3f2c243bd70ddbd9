import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oswirepath.cells.netlist import (FlatCell, NetlistError, extract_cell_text, flat_cell, flatten,
                                      read_subckts, short_stubs, summary, write_flat)

CASES = Path(__file__).parent / "cases" / "netlist"
BASES = ("INVx1", "NAND2xp33", "AOI22xp33", "MAJIxp5", "XOR2xp5", "FAx1", "BUFx8")
FLAVOURS = ("R", "L", "SL")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def kit_netlist(flavour: str) -> Path:
    path = pdk_root() / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
    if not path.is_file():
        pytest.fail(f"kit netlist {path} is missing")
    return path


@functools.cache
def kit_text(flavour: str) -> str:
    return kit_netlist(flavour).read_text()


@functools.cache
def kit_subckts(flavour: str):
    return read_subckts(kit_text(flavour))


def raw_tally(text: str) -> dict:
    """Counts and totals straight from the kit's lines, without our parser."""
    tally = {"devices": 0, "fins": 0, "resistors": 0, "ohms": 0.0, "capacitors": 0, "farads": 0.0}
    for line in text.splitlines():
        words = line.split()
        first = line[:1].lower()
        if first == "m":
            fins = re.search(r"\bnfin=(\d+)", line)
            assert fins, f"device line without nfin: {line}"
            tally["devices"] += 1
            tally["fins"] += int(fins.group(1))
        elif first == "r":
            tally["resistors"] += 1
            tally["ohms"] += float(words[3])
        elif first == "c":
            value = re.fullmatch(r"([-+0-9.eE]+)(f?)", words[3])
            assert value, f"capacitor value not in F or fF: {line}"
            tally["capacitors"] += 1
            tally["farads"] += float(value.group(1)) * (1e-15 if value.group(2) else 1.0)
    return tally


def assert_same_circuit(left: dict, right: dict):
    for key in ("devices", "fins", "resistors", "capacitors"):
        assert left[key] == right[key], key
    for key in ("ohms", "farads"):
        assert left[key] == pytest.approx(right[key], rel=1e-9), key


# flat netlist against the kit

@pytest.mark.parametrize("cell", [
    "INVx1_ASAP7_75t_R",
    "NAND2xp33_ASAP7_75t_SL",
    "FAx1_ASAP7_75t_L",
])
def test_flat_cell_is_the_kit_circuit(cell):
    flavour = cell.rsplit("_", 1)[1]
    flat = flat_cell(kit_netlist(flavour), cell)
    flat_summary = summary(flat)

    assert_same_circuit(flat_summary, summary(kit_subckts(flavour), cell))
    assert_same_circuit(flat_summary, raw_tally(extract_cell_text(kit_text(flavour), cell)))
    assert flat_summary["devices"] > 0 and flat_summary["resistors"] > 0
    assert flat_summary["capacitors"] > 0

    # ngspice and write_path_spice clean
    text = flat.text(kit_netlist(flavour).name)
    devices = 0
    for line in text.splitlines():
        assert "$" not in line, line
        assert "%" not in line, line
        assert not re.search(r"(?i)\bW=", line), line
        assert not line.startswith("+"), line
        if line.startswith(("*", ".")) or not line.strip():
            continue
        assert line[0] in "NRrCc", line
        if "nfin=" in line:
            assert line.startswith("N"), line
            devices += 1
    assert devices == flat_summary["devices"]


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("base", BASES)
def test_every_path_cell_flattens(base, flavour):
    # MAJIxp5 has an input pin C, so its parasitic capacitors flatten to cC_1, cC_2
    # and so on, the same names, case aside, as the cell's coupling capacitors cc_1, cc_2.
    cell = f"{base}_ASAP7_75t_{flavour}"
    flat = flat_cell(kit_netlist(flavour), cell)
    assert_same_circuit(summary(flat), summary(kit_subckts(flavour), cell))


# transient against the hierarchical netlist

def hierarchical_cell(cell: str, flavour: str) -> str:
    text = extract_cell_text(kit_text(flavour), cell)
    assert re.search(r"(?m)^\.subckt PM_", text) and re.search(r"(?m)^x_PM_", text)

    # ngspice wants OSDI devices named N... and no W=
    text = re.sub(r"(?m)^([Mm])", r"N\1", text)
    text = re.sub(r"(?i)(?<=\s)W=\S+", "", text)
    assert not re.search(r"(?im)^N?M\S*\s.*\bW=", text)
    return text


MEASUREMENTS = ("fall_delay", "rise_delay", "fall_transition", "rise_transition")


def nand_deck(name: str, models: Path, cell: str) -> str:
    return f"""* NAND2xp33 transient, {name} netlist
.include {models}
.include {name}.sp
.temp 25
.options num_threads=1

vdd vdd 0 0.7
vss vss 0 0
vb b 0 0.7
va a 0 pwl(0 0 50p 0 70p 0.7 400p 0.7 420p 0)
cload y 0 1f
xdut vss vdd a b y {cell}

.tran 0.2p 800p
.meas tran fall_delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran rise_delay trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
.meas tran fall_transition trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
.meas tran rise_transition trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1

.control
set num_threads=1
run
.endc
.end
"""


def run_ngspice(folder: Path, deck: str) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{deck}: ngspice exit {result.returncode}\n{output[-2000:]}"
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    assert not errors, f"{deck}: {errors}"

    found = {}
    for name in MEASUREMENTS:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s", output)
        if match is None:
            pytest.fail(f"{deck}: measurement {name} missing")
        found[name] = float(match.group(1))
    return found


def flat_against_hierarchy(tmp_path: Path, cell: str, flat_text: str, deck) -> tuple[dict, dict]:
    """One deck run on the kit's hierarchical cell and on the given flat text, in R."""
    root = pdk_root()
    models = root / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    osdi = root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi):
        assert path.is_file(), f"{path} is missing"

    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    (tmp_path / "hierarchical.sp").write_text(hierarchical_cell(cell, "R"))
    (tmp_path / "flat.sp").write_text(flat_text)
    for name in ("hierarchical", "flat"):
        (tmp_path / f"{name}_deck.sp").write_text(deck(name, models, cell))
    return run_ngspice(tmp_path, "hierarchical_deck.sp"), run_ngspice(tmp_path, "flat_deck.sp")


@pytest.mark.ngspice
def test_flat_transient_matches_hierarchy(tmp_path):
    cell = "NAND2xp33_ASAP7_75t_R"
    hierarchical, flat = flat_against_hierarchy(
        tmp_path, cell, flat_cell(kit_netlist("R"), cell).text(kit_netlist("R").name), nand_deck)
    for name in MEASUREMENTS:
        assert 1e-12 < hierarchical[name] < 200e-12, (name, hierarchical[name])
        assert flat[name] == pytest.approx(hierarchical[name], rel=1e-3), name


# garbled input

def test_continuation_with_nothing_before_it_fails():
    with pytest.raises(NetlistError, match="continuation"):
        read_subckts((CASES / "orphan_continuation.sp").read_text())


def test_element_outside_a_subcircuit_fails():
    with pytest.raises(NetlistError, match="outside a subcircuit"):
        read_subckts((CASES / "element_outside.sp").read_text())


def test_element_outside_a_subcircuit_fails_through_flat_cell():
    with pytest.raises(NetlistError, match="unknown subcircuit PM_INVx1_ASAP7_75t_R%A"):
        flat_cell(CASES / "element_outside.sp", "INVx1_ASAP7_75t_R")


def test_subcircuit_without_ends_fails():
    with pytest.raises(NetlistError, match="INVx1_ASAP7_75t_R has no .ends"):
        read_subckts((CASES / "missing_ends.sp").read_text())
    with pytest.raises(NetlistError, match="no .ends"):
        flat_cell(CASES / "missing_ends.sp", "INVx1_ASAP7_75t_R")


def test_call_to_unknown_subcircuit_fails():
    subckts = read_subckts((CASES / "unknown_call.sp").read_text())
    with pytest.raises(NetlistError, match="unknown subcircuit PM_INVx1_ASAP7_75t_R%Y"):
        flatten(subckts, "INVx1_ASAP7_75t_R")
    with pytest.raises(NetlistError, match="unknown subcircuit PM_INVx1_ASAP7_75t_R%Y"):
        flat_cell(CASES / "unknown_call.sp", "INVx1_ASAP7_75t_R")


def test_cell_not_in_the_file_fails():
    with pytest.raises(NetlistError, match="INVx1_ASAP7_75t_SL"):
        flat_cell(kit_netlist("R"), "INVx1_ASAP7_75t_SL")
    with pytest.raises(NetlistError, match="INVx1_ASAP7_75t_SL"):
        flatten(kit_subckts("R"), "INVx1_ASAP7_75t_SL")
    with pytest.raises(NetlistError, match="INVx1_ASAP7_75t_SL"):
        extract_cell_text(kit_text("R"), "INVx1_ASAP7_75t_SL")


@pytest.mark.parametrize("case, cell", [
    ("element_outside.sp", "INVx1_ASAP7_75t_R"),
    ("missing_ends.sp", "INVx1_ASAP7_75t_R"),
    ("unknown_call.sp", "INVx1_ASAP7_75t_R"),
    ("unknown_call.sp", "INVx1_ASAP7_75t_SL"),
])
def test_error_names_the_file(case, cell):
    with pytest.raises(NetlistError, match=re.escape(case)):
        flat_cell(CASES / case, cell)


# stubs simulated as shorts

@pytest.mark.parametrize("flavour", FLAVOURS)
def test_fax1_stubs_become_shorts(flavour):
    flat = flat_cell(kit_netlist(flavour), f"FAx1_ASAP7_75t_{flavour}")
    shorted, removed = short_stubs(flat)
    assert removed == ["r_7_16", "r_8_19"]

    before, after = summary(flat), summary(shorted)
    assert after["resistors"] == before["resistors"] - 2
    assert after["ohms"] == pytest.approx(before["ohms"] - 2e-5, abs=1e-12)
    for key in ("devices", "fins", "capacitors", "farads"):
        assert after[key] == before[key], key
    nodes = {word for line in shorted.devices + shorted.resistors + shorted.capacitors for word in line.split()}
    assert not nodes & {"N_7_7", "N_8_7"}
    assert {"N_7_1", "N_8_1"} <= nodes


@pytest.mark.parametrize("base", [base for base in BASES if base != "FAx1"])
def test_other_path_cells_keep_every_resistor(base):
    for flavour in FLAVOURS:
        flat = flat_cell(kit_netlist(flavour), f"{base}_ASAP7_75t_{flavour}")
        assert short_stubs(flat) == (flat, [])


def stub_cell(resistors, capacitors=()):
    return FlatCell("STUB", ["A", "Y", "VSS"], ["NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3"],
                    list(resistors), list(capacitors))


def test_stub_takes_the_port_name():
    shorted, removed = short_stubs(stub_cell(["r_1 n_1 Y 1e-05", "r_2 n_1 n_2 20"], ["c_1 n_1 VSS 0.1f"]))
    assert removed == ["r_1"]
    assert shorted.resistors == ["r_2 Y n_2 20"]
    assert shorted.capacitors == ["c_1 Y VSS 0.1f"]


def test_capacitor_across_a_stub_goes():
    shorted, removed = short_stubs(stub_cell(["r_1 n_1 n_2 1e-05"], ["c_1 n_1 n_2 0.1f", "c_2 n_2 VSS 0.1f"]))
    assert removed == ["r_1", "c_1"]
    assert shorted.capacitors == ["c_2 n_1 VSS 0.1f"]


def test_stub_between_ports_fails():
    with pytest.raises(NetlistError, match="r_1 of 1e-05 ohm joins ports"):
        short_stubs(stub_cell(["r_1 A Y 1e-05"]))


@pytest.mark.parametrize("value, shorted", [("0.00099", True), ("0.001", False)])
def test_stub_limit(value, shorted):
    _, removed = short_stubs(stub_cell([f"r_1 n_1 n_2 {value}"]))
    assert removed == (["r_1"] if shorted else [])


def test_written_path_cells_carry_the_shorts(tmp_path):
    # the file that write_path_spice reads holds the circuit that the characteriser simulated
    out = write_flat(kit_netlist("R"), ["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], tmp_path / "cells.sp")
    text = out.read_text()
    assert "r_7_16 " not in text and "r_8_19 " not in text
    assert flat_cell(kit_netlist("R"), "INVx1_ASAP7_75t_R").text(kit_netlist("R").name) in text


def fax1_deck(name: str, models: Path, cell: str) -> str:
    # B->CON with A low and CI high, the state whose operating point the stubs broke. With its
    # stubs the kit circuit stops on "timestep too small" at 2.8 ps under the trapezoidal rule
    # and at 758 ps under Gear, so both run on Gear and stop at 600 ps.
    return f"""* FAx1 B->CON transient, {name} netlist
.include {models}
.include {name}.sp
.temp 25
.option klu method=gear

vdd vdd 0 0.7
vss vss 0 0
va a 0 0
vci ci 0 0.7
vb b 0 pwl(0 0 50p 0 75p 0.7 400p 0.7 425p 0)
cload con 0 1.44f
xdut vss vdd a b ci con sn {cell}

.tran 0.05p 600p 0 0.2p
.meas tran fall_delay trig v(b) val=0.35 rise=1 targ v(con) val=0.35 fall=1
.meas tran rise_delay trig v(b) val=0.35 fall=1 targ v(con) val=0.35 rise=1
.meas tran fall_transition trig v(con) val=0.63 fall=1 targ v(con) val=0.07 fall=1
.meas tran rise_transition trig v(con) val=0.07 rise=1 targ v(con) val=0.63 rise=1

.control
set num_threads=1
run
.endc
.end
"""


@pytest.mark.ngspice
def test_fax1_with_shorted_stubs_matches_hierarchy(tmp_path):
    cell = "FAx1_ASAP7_75t_R"
    shorted, removed = short_stubs(flat_cell(kit_netlist("R"), cell))
    assert removed == ["r_7_16", "r_8_19"]
    hierarchical, flat = flat_against_hierarchy(tmp_path, cell, shorted.text(kit_netlist("R").name), fax1_deck)
    for name in MEASUREMENTS:
        assert 1e-12 < hierarchical[name] < 200e-12, (name, hierarchical[name])
        assert flat[name] == pytest.approx(hierarchical[name], rel=1e-3), name
