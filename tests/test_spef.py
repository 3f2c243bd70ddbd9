import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from oswirepath.paths.spef import PinRef, Wire, network, sections, spef_text, write_spef
from oswirepath.paths.wires import WireError, read_rc, scenario
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "INVx1_ASAP7_75t_R"

# setRC.tcl in ohm per micron, fF per micron and ohm per cut
M1_R, M1_C = 70.4175, 1e-10
M2_R, M2_C = 46.2311, 0.184542
M3_R, M3_C = 36.3251, 0.153955
VIA_R = 17.2


@pytest.fixture(scope="module")
def rc():
    return read_rc(Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "setRC.tcl")


def wire(net: str, group: str, length_um: float) -> Wire:
    return Wire(net, PinRef("d", "Y", INVERTER), PinRef("r", "A", INVERTER), group, length_um)


def total_resistance(parasitics) -> float:
    return sum(value for _, _, value in parasitics.resistors)


def net_blocks(text: str) -> dict[str, list[str]]:
    blocks = {}
    for block in text.split("*D_NET ")[1:]:
        lines = block.splitlines()
        blocks[lines[0].split()[0]] = lines
    return blocks


# ladder sections

@pytest.mark.parametrize("length_um, expected", [
    (0.162, 4),
    (2.0, 4),
    (2.01, 5),
    (9.4, 19),
    (10.0, 20),
    (200.0, 20),
])
def test_sections(length_um, expected):
    assert sections(length_um) == expected, f"{length_um} um gives {sections(length_um)} sections, expected {expected}"


# network totals

def test_m1_wire_totals(rc):
    parasitics = network(wire("n1", "m1", 1.0), rc, scenario("rho4"))

    assert total_resistance(parasitics) == pytest.approx(70.4175, rel=1e-9), \
        f"1 um of M1 totals {total_resistance(parasitics)} ohm"
    assert parasitics.total_capacitance == pytest.approx(1e-10, rel=1e-9), \
        f"1 um of M1 totals {parasitics.total_capacitance} fF"


def test_m2m3_wire_totals(rc):
    parasitics = network(wire("n1", "m2m3", 10.0), rc, scenario("rho4"))
    resistance = 5 * M2_R + 5 * M3_R + 3 * VIA_R
    capacitance = 5 * (M2_C + M3_C)

    assert total_resistance(parasitics) == pytest.approx(resistance, rel=1e-9), \
        f"10 um of M2-M3 totals {total_resistance(parasitics)} ohm, by hand {resistance}"
    assert parasitics.total_capacitance == pytest.approx(capacitance, rel=1e-9), \
        f"10 um of M2-M3 totals {parasitics.total_capacitance} fF, by hand {capacitance}"


def test_scenario_scales_metal_resistance_only(rc):
    nominal = network(wire("n1", "m2m3", 10.0), rc, scenario("rho4"))
    scaled = network(wire("n1", "m2m3", 10.0), rc, scenario("rho5"))
    multiplier = 13.8 / 3.36
    resistance = (5 * M2_R + 5 * M3_R) * multiplier + 3 * VIA_R

    assert total_resistance(scaled) == pytest.approx(resistance, rel=1e-9), \
        f"rho5 wire totals {total_resistance(scaled)} ohm, by hand {resistance} (vias unscaled)"
    assert scaled.total_capacitance == pytest.approx(nominal.total_capacitance, rel=1e-12), \
        f"rho5 changed capacitance from {nominal.total_capacitance} to {scaled.total_capacitance} fF"


def test_sections_split_capacitance_at_ends(rc):
    length = 1.0
    parasitics = network(wire("n1", "m1", length), rc, scenario("rho4"))
    section = M1_C * length / sections(length)

    assert parasitics.capacitance["d:Y"] == pytest.approx(section / 2, rel=1e-9), \
        f"driver node holds {parasitics.capacitance['d:Y']} fF, expected half a section {section / 2}"
    assert parasitics.capacitance["n1:1"] == pytest.approx(section, rel=1e-9), \
        f"first inner node holds {parasitics.capacitance['n1:1']} fF, expected a whole section {section}"
    assert parasitics.capacitance["r:A"] == pytest.approx(section / 2, rel=1e-9), \
        f"receiver node holds {parasitics.capacitance['r:A']} fF, expected half a section {section / 2}"


# written text

def test_written_text_units_and_values(rc, tmp_path):
    wires = [wire("n1", "m1", 1.0), wire("n2", "m2m3", 10.0)]
    path = write_spef(tmp_path / "two.spef", "two", wires, rc, scenario("rho4"))
    text = path.read_text()
    lines = text.splitlines()

    assert "*R_UNIT 1 OHM" in lines, "no *R_UNIT 1 OHM line"
    assert "*C_UNIT 1 FF" in lines, "no *C_UNIT 1 FF line"

    blocks = net_blocks(text)
    assert sorted(blocks) == ["n1", "n2"], f"nets written: {sorted(blocks)}"
    hand = {"n1": 70.4175, "n2": 5 * M2_R + 5 * M3_R + 3 * VIA_R}
    for net, block in blocks.items():
        drivers = [line for line in block if line.startswith("*I d:Y O")]
        receivers = [line for line in block if line.startswith("*I r:A I")]
        assert len(drivers) == 1 and len(receivers) == 1, f"net {net}: *CONN lines {drivers + receivers}"

        res = block[block.index("*RES") + 1:block.index("*END")]
        written = sum(float(line.split()[3]) for line in res)
        assert written == pytest.approx(hand[net], rel=1e-6), \
            f"net {net}: resistors sum to {written}, expected {hand[net]} ohm"


def test_two_wires_of_one_net_fail(rc):
    with pytest.raises(WireError, match="n1"):
        spef_text("twice", [wire("n1", "m1", 1.0), wire("n1", "m2m3", 5.0)], rc, scenario("rho4"))


@pytest.mark.parametrize("length_um", [0.0, -1.0, math.nan])
def test_bad_length_fails(length_um):
    with pytest.raises(WireError, match="not a positive number"):
        wire("n1", "m1", length_um)


# OpenSTA reads the written SPEF

CHAIN = """\
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3;

  INVx1_ASAP7_75t_R s1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R s2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R s3 (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R s4 (.A(n3), .Y(out));
endmodule
"""


# Ports in and out carry no SPEF net, so OpenSTA counts them as unannotated drivers; only
# partial annotation means a written net failed to connect.
def test_sta_annotates_written_spef(rc, tmp_path):
    library = flavour_library("R", tmp_path)
    (tmp_path / "chain.v").write_text(CHAIN)
    wires = [
        Wire("n1", PinRef("s1", "Y", INVERTER), PinRef("s2", "A", INVERTER), "m1", 0.162),
        Wire("n2", PinRef("s2", "Y", INVERTER), PinRef("s3", "A", INVERTER), "m2m3", 18.6),
        Wire("n3", PinRef("s3", "Y", INVERTER), PinRef("s4", "A", INVERTER), "m2m3", 200.0),
    ]
    write_spef(tmp_path / "chain.spef", "chain", wires, rc, scenario("rho5"))
    (tmp_path / "annotate.tcl").write_text("\n".join([
        f"read_liberty {library.name}",
        "read_verilog chain.v",
        "link_design chain",
        "read_spef chain.spef",
        "report_parasitic_annotation",
        "",
    ]))

    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "annotate.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"sta exited {done.returncode}:\n{output}"

    complaints = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    assert not complaints, "sta complained:\n" + "\n".join(complaints)
    assert re.search(r"^Found 0 partially unannotated drivers", output, re.MULTILINE), \
        f"sta does not report 0 partially unannotated drivers:\n{output}"
