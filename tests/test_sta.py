import re
from dataclasses import replace
from pathlib import Path

import pytest

from oswirepath import cli
from oswirepath.paths import timing as path_timing
from oswirepath.paths.designs import Design, read_design, read_wire_plan, write_design_files
from oswirepath.cells.header import TimingGroup, read_timing_groups
from oswirepath.cells.kit import find_kit
from oswirepath.paths.spef import write_spef
from oswirepath.paths.sta import (DcalcBlock, GraphArc, StageMiss, check_annotation, Point, Timing, TimingError, block_when, block_whens, off_table,
                            parse_dcalc, parse_edges, parse_path_arrival, parse_points, sdf_iopath_ps, stage_table,
                            time_design)
from oswirepath.paths.wires import read_rc, scenario
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIMING_CASES = CASES / "timing"
TIMING_FIXTURES = ROOT / "tests" / "fixtures" / "timing"
CELLS = ROOT / "lib" / "cells"

AOI22 = "path_R_aoi22_a1"
BUFX8 = "path_R_bufx8_nand2"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return flavour_library("R", tmp_path_factory.mktemp("library"))


# path points

POINTS = """Found 3 unannotated drivers.
point out ^ 3.1e-11 1.2e-11
point s1/Y ^ 3.0e-11 1.2e-11
point s1/A v 1.0e-12 2.0e-11
point in v 0.0 2.0e-11
"""


def test_points_run_from_startpoint_in_ps():
    points = parse_points(POINTS)
    assert [point.pin for point in points] == ["in", "s1/A", "s1/Y", "out"]
    assert points[2].edge == "rise" and points[1].edge == "fall"
    assert points[2].arrival_ps == pytest.approx(30.0) and points[0].slew_ps == pytest.approx(20.0)


@pytest.mark.parametrize("text, problem", [
    (POINTS.replace("3.0e-11 1.2e-11", "3.0e-1l 1.2e-11"), "arrival at s1/Y"),
    (POINTS.replace("s1/Y ^", "s1/Y x"), "unreadable path point"),
    ("Found 3 unannotated drivers.\noswirepath: done\n", "no path points"),
    ("", "no path points"),
], ids=["garbled arrival", "garbled edge", "no points", "empty"])
def test_bad_points_fail(text, problem):
    with pytest.raises(TimingError, match=problem):
        parse_points(text)


# report_dcalc blocks

DRIVER_SLEW_BLOCK = """dcalc begin s2
CI ^ -> SN v
Slew = 355.8651
Driver waveform slew = {value}
dcalc end s2
"""


def test_dcalc_reads_the_driver_waveform_slew():
    [block] = parse_dcalc(DRIVER_SLEW_BLOCK.format(value="561.5563"))["s2"]
    assert block.first("Driver waveform slew", "s2") == 561.5563 and block.first("Slew", "s2") == 355.8651


@pytest.mark.parametrize("value", ["5x1.2", "nan"])
def test_garbled_driver_waveform_slew_fails(value):
    with pytest.raises(TimingError, match="Driver waveform slew"):
        parse_dcalc(DRIVER_SLEW_BLOCK.format(value=value))


def test_block_without_driver_waveform_slew_fails():
    [block] = parse_dcalc(DRIVER_SLEW_BLOCK.replace("Driver waveform slew = {value}\n", ""))["s2"]
    with pytest.raises(TimingError, match="has no Driver waveform slew"):
        block.first("Driver waveform slew", "s2")


@pytest.mark.parametrize("text", [
    "dcalc begin s1\nA ^ -> Y v\nDelay = 8.9031\ndcalc begin s2\nA ^ -> Y v\ndcalc end s2\n",
    "dcalc begin s1\nA ^ -> Y v\nDelay = 8.9031\n",
], ids=["next begin", "end of output"])
def test_dcalc_begin_without_end_fails(text):
    with pytest.raises(TimingError, match="report_dcalc of s1 has no end"):
        parse_dcalc(text)


# off-table flag

SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0, 1280.0, 1920.0, 2560.0)
LOADS = (0.18, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64)


@pytest.mark.parametrize("slew, load, axes", [
    (2560.01, 1.0, ["slew"]),
    (2559.99, 1.0, []),
    (4.99, 1.0, ["slew"]),
    (5.01, 1.0, []),
    (100.0, 0.1799, ["load"]),
    (100.0, 0.1801, []),
    (100.0, 368.65, ["load"]),
    (100.0, 368.63, []),
    (2560.01, 368.65, ["slew", "load"]),
])
def test_off_table_flags_each_axis(slew, load, axes):
    flag = off_table(slew, load, SLEWS, LOADS)
    flagged = [axis for axis in ("slew", "load") if re.search(rf"\b{axis} \S+ outside", flag)]
    assert flagged == axes, f"slew {slew} ps, load {load} fF flagged {flag!r}"


# when of a block

GRID_SLEWS = (10.0, 20.0, 40.0)
GRID_LOADS = (0.72, 1.44)
WORST = ((9.1021, 12.2034), (11.3047, 15.4051), (14.5063, 19.6072))
LOW = ((7.1021, 10.2034), (9.3047, 13.4051), (12.5063, 17.6072))
SLEW_OWN = ((5.2011, 8.4022), (6.3033, 9.5044), (8.1055, 11.7066))
SLEW_WORST = ((5.9011, 8.9022), (6.8033, 9.9044), (8.6055, 12.1066))
OWN = "(A2 * !B1 * !B2)"
OTHER = "(!A2 * B1 * !B2)"


def timing_groups(order: str, default_slews=SLEW_OWN) -> list[TimingGroup]:
    # the stage's own state is the worst delay everywhere, so its delay table equals the default arc's
    groups = [TimingGroup("Y", "A1", when, {"cell_rise": (GRID_SLEWS, GRID_LOADS, delay),
                                            "rise_transition": (GRID_SLEWS, GRID_LOADS, slew)})
              for when, delay, slew in (("default", WORST, default_slews), (OWN, WORST, SLEW_OWN),
                                        (OTHER, LOW, SLEW_WORST))]
    return groups if order == "file order" else groups[::-1]


def printed(table, rows=(1, 2), slew_table=SLEW_OWN, slew_rows=(1, 2)) -> DcalcBlock:
    block = DcalcBlock("A1", "fall", "Y", "rise", loads=GRID_LOADS, slew_loads=GRID_LOADS)
    block.rows = [(GRID_SLEWS[row], table[row]) for row in rows]
    block.slew_rows = [(GRID_SLEWS[row], slew_table[row]) for row in slew_rows]
    return block


@pytest.mark.parametrize("order", ["file order", "reversed"])
def test_block_when_found_by_table(order):
    assert block_when(printed(LOW, slew_table=SLEW_WORST), timing_groups(order), OWN, "s2") == OTHER


@pytest.mark.parametrize("order", ["file order", "reversed"])
def test_block_when_names_own_state_on_default_table(order):
    assert block_when(printed(WORST), timing_groups(order), OWN, "s2") == OWN


@pytest.mark.parametrize("order", ["file order", "reversed"])
def test_block_whens_tell_default_by_its_slew_table(order):
    # the default arc's slew table is another state's, so only the state holds both printed tables
    groups = timing_groups(order, default_slews=SLEW_WORST)
    assert block_whens(printed(WORST), groups, "s2") == [OWN]
    assert block_whens(printed(WORST, slew_table=SLEW_WORST), groups, "s2") == ["default"]


def test_block_when_of_no_table_fails():
    shifted = tuple(tuple(value + 0.01 for value in row) for row in LOW)
    with pytest.raises(TimingError, match="none of the cell's cell_rise and rise_transition"):
        block_when(printed(shifted, slew_table=SLEW_WORST), timing_groups("file order"), OWN, "s2")


def test_block_when_of_no_slew_table_fails():
    shifted = tuple(tuple(value + 0.01 for value in row) for row in SLEW_WORST)
    with pytest.raises(TimingError, match="none of the cell's"):
        block_when(printed(LOW, slew_table=shifted), timing_groups("file order"), OWN, "s2")


@pytest.mark.parametrize("delay_rows, slew_rows, problem", [((), (1, 2), "no delay table"),
                                                            ((1, 2), (), "no slew table")])
def test_block_when_without_printed_table_fails(delay_rows, slew_rows, problem):
    with pytest.raises(TimingError, match=problem):
        block_when(printed(LOW, rows=delay_rows, slew_rows=slew_rows), timing_groups("file order"), OWN, "s2")


# stage table on canned sta output

@pytest.fixture(scope="module")
def canned(library):
    """The design, points and report_dcalc blocks of one sta run against the committed R cells."""
    design = read_design(TIMING_CASES / f"{AOI22}.toml", library)
    text = (TIMING_FIXTURES / f"{AOI22}.stages.log").read_text()
    return design, parse_points(text), parse_dcalc(text), parse_edges(text), parse_path_arrival(text)


def test_canned_stage_table(canned):
    design, points, dcalc, edges, arrival = canned
    rows, problems = stage_table(design, points, dcalc, edges, CELLS, arrival)
    assert not problems, f"canned run lost its blocks: {problems}"
    assert [row.when for row in rows] == ["default", OWN, "default", "default"]
    assert all(abs(row.dcalc_ps - row.gate_ps) <= 0.01 for row in rows)


def own_blocks(dcalc, instance="s2", edges=("fall", "rise")):
    return [block for block in dcalc[instance] if (block.from_edge, block.to_edge) == edges]


def test_canned_aoi22_lists_the_block_of_its_state(canned):
    # four blocks share the edges and the input slew of s2, and print 59.89, 58.51, 59.89 and 48.16 ps
    design, points, dcalc, edges, arrival = canned
    printed = sorted(round(block.first("Delay", "s2"), 2) for block in own_blocks(dcalc))
    assert printed == [48.16, 58.51, 59.89, 59.89]
    rows, _ = stage_table(design, points, dcalc, edges, CELLS, arrival)
    assert rows[1].dcalc_ps == pytest.approx(48.16, abs=0.01)


def shifted(dcalc, name, shift, c2=None):
    """The report_dcalc blocks with one printed figure of every s2 block of its edges moved."""
    copied = {instance: [replace(block, figures={key: list(values) for key, values in block.figures.items()})
                         for block in blocks] for instance, blocks in dcalc.items()}
    for block in own_blocks(copied):
        block.figures[name][0] += shift
        if c2 is not None:
            block.pi_c2 = c2
    return copied


@pytest.mark.parametrize("shift, fails", [(0.0095, False), (-0.0095, False), (0.0105, True), (-0.0105, True)])
def test_dcalc_input_slew_limit(canned, shift, fails):
    design, points, dcalc, edges, arrival = canned
    moved = shifted(dcalc, "input_net_transition", shift)
    if fails:
        with pytest.raises(TimingError, match="takes an input slew of"):
            stage_table(design, points, moved, edges, CELLS, arrival)
    else:
        _, problems = stage_table(design, points, moved, edges, CELLS, arrival)
        assert not problems


@pytest.mark.parametrize("shift, c2, missed", [
    (0.0095, 0.5733, False), (-0.0095, 0.5733, False), (0.0105, 0.5733, True), (-0.0105, 0.5733, True),
    (0.0105, 0.0, True), (0.0095, 0.0, False),
], ids=["inside", "inside below", "past", "past below", "past at C2 0", "inside at C2 0"])
def test_dcalc_delay_limit(canned, shift, c2, missed):
    design, points, dcalc, edges, arrival = canned
    _, problems = stage_table(design, points, shifted(dcalc, "Delay", shift, c2), edges, CELLS, arrival)
    if not missed:
        assert not problems
        return
    [miss] = problems
    assert miss.gap_ps == pytest.approx(abs(shift), abs=1e-3)
    assert miss.zero_c2 == (c2 == 0.0), f"C2 {c2} listed as zero_c2 {miss.zero_c2}"


def test_blocks_of_one_table_with_two_delays_fail(canned):
    # a second block holding the stage's table but printing another delay leaves the stage's figure unknown
    design, points, dcalc, edges, arrival = canned
    copied = {instance: list(blocks) for instance, blocks in dcalc.items()}
    own = min(own_blocks(dcalc), key=lambda block: block.first("Delay", "s2"))
    twin = replace(own, figures={key: list(values) for key, values in own.figures.items()})
    twin.figures["Delay"][0] += 0.02
    copied["s2"].append(twin)
    with pytest.raises(TimingError, match="print"):
        stage_table(design, points, copied, edges, CELLS, arrival)


def test_stage_table_doctored_arrival_fails(canned):
    # an inner arrival off by 0.02 ps no longer matches the delay the graph holds for its arc
    design, points, dcalc, edges, arrival = canned
    doctored = [replace(point, arrival_ps=point.arrival_ps + 0.02) if point.pin == "s2/Y" else point
                for point in points]
    with pytest.raises(TimingError, match="the graph holds"):
        stage_table(design, doctored, dcalc, edges, CELLS, arrival)


def test_stage_table_doctored_output_arrival_fails(canned):
    design, points, dcalc, edges, arrival = canned
    doctored = points[:-1] + [replace(points[-1], arrival_ps=points[-1].arrival_ps + 0.02)]
    with pytest.raises(TimingError, match="the path end gives"):
        stage_table(design, doctored, dcalc, edges, CELLS, arrival)


@pytest.mark.parametrize("shift, fails", [(0.0045, False), (0.0055, True)])
def test_stage_sum_limit(canned, shift, fails):
    # two gate arcs each within the 0.01 ps match, whose sum lands just inside or just past 0.01 ps
    design, points, dcalc, edges, arrival = canned
    moved = [replace(arc, delay_ps=arc.delay_ps + shift)
             if arc.role == "combinational" and arc.to_pin in ("s1/Y", "s3/Y") else arc for arc in edges]
    if fails:
        with pytest.raises(TimingError, match="add up to"):
            stage_table(design, points, dcalc, moved, CELLS, arrival)
    else:
        rows, problems = stage_table(design, points, dcalc, moved, CELLS, arrival)
        assert not problems and len(rows) == 4


def test_stage_table_other_state_fails(canned):
    # another state's arc left enabled, with the same delay, means OpenSTA timed a state the design never set
    design, points, dcalc, edges, arrival = canned
    own = {(arc.from_edge, arc.to_edge): arc.delay_ps for arc in edges
           if arc.to_pin == "s2/Y" and arc.from_pin == "s2/A1" and not arc.disabled}
    swapped = []
    for arc in edges:
        if arc.to_pin == "s2/Y" and arc.from_pin == "s2/A1" and arc.cond == "(A2*!B1)*!B2":
            arc = replace(arc, disabled=True)
        elif arc.to_pin == "s2/Y" and arc.from_pin == "s2/A1" and arc.cond == "(A2*B1)*!B2":
            arc = replace(arc, disabled=False, delay_ps=own[(arc.from_edge, arc.to_edge)])
        swapped.append(arc)
    with pytest.raises(TimingError, match="OpenSTA uses the arc of"):
        stage_table(design, points, dcalc, swapped, CELLS, arrival)


def test_stage_table_two_enabled_arcs_fail(canned):
    design, points, dcalc, edges, arrival = canned
    opened = [replace(arc, disabled=False) if arc.to_pin == "s2/Y" else arc for arc in edges]
    with pytest.raises(TimingError, match="enabled combinational arcs"):
        stage_table(design, points, dcalc, opened, CELLS, arrival)


def test_stage_table_other_pins_fail(canned):
    design, points, dcalc, edges, arrival = canned
    detour = [replace(point, pin="s2/B1") if point.pin == "s2/A1" else point for point in points]
    with pytest.raises(TimingError, match="the worst path runs through"):
        stage_table(design, detour, dcalc, edges, CELLS, arrival)


def test_garbled_arc_condition_fails():
    arc = GraphArc("s2/A1", "s2/Y", "combinational", False, "rise", "fall", 10.0, "(A2*!!B1)*B2")
    with pytest.raises(TimingError, match="cannot read the arc condition"):
        arc.side_levels("s2")


def test_annotation_of_canned_run_passes():
    text = (TIMING_FIXTURES / f"{AOI22}.stages.log").read_text()
    check_annotation(text, {"in", "s2_A2", "s2_B1", "s2_B2", "s4/Y"}, AOI22)


@pytest.mark.parametrize("expected, problem", [
    ({"in", "s2_A2", "s2_B1", "s2_B2"}, "s4/Y"),
    ({"in", "s2_A2", "s2_B1", "s2_B2", "s4/Y", "s1/Y"}, "expected"),
])
def test_annotation_mismatch_fails(expected, problem):
    text = (TIMING_FIXTURES / f"{AOI22}.stages.log").read_text()
    with pytest.raises(TimingError, match=problem):
        check_annotation(text, expected, AOI22)


def test_net_missing_from_spef_fails():
    # a wire-plan net left out of the SPEF shows as one more driver without parasitics
    text = (TIMING_FIXTURES / f"{AOI22}.stages.log").read_text()
    text = text.replace("Found 5 unannotated drivers.\n", "Found 6 unannotated drivers.\n s1/Y\n")
    with pytest.raises(TimingError, match="nets of s1/Y missing from the SPEF"):
        check_annotation(text, {"in", "s2_A2", "s2_B1", "s2_B2", "s4/Y"}, AOI22)


def test_annotation_report_missing_fails():
    with pytest.raises(TimingError, match="no readable parasitic annotation"):
        check_annotation("path_arrival 1e-10\n", {"in"}, AOI22)


# SDF IOPATH

SDF = (TIMING_CASES / f"{AOI22}.sdf").read_text()


@pytest.mark.parametrize("timescale, scale", [("1ps", 1.0), ("1ns", 1000.0)])
def test_sdf_iopath_in_timescale(timescale, scale):
    text = SDF.replace("(TIMESCALE 1ps)", f"(TIMESCALE {timescale})")
    assert sdf_iopath_ps(text, "s1", "A", "Y", "rise") == pytest.approx(22.41 * scale)
    assert sdf_iopath_ps(text, "s1", "A", "Y", "fall") == pytest.approx(19.61 * scale)


@pytest.mark.parametrize("instance, edge, problem", [
    ("s2", "rise", "has COND entries"),
    ("s9", "rise", "has 0 cells of instance s9"),
    ("s3", "rise", "is garbled"),
])
def test_bad_sdf_iopath_fails(instance, edge, problem):
    pins = ("A1", "Y") if instance == "s2" else ("A", "Y")
    with pytest.raises(TimingError, match=problem):
        sdf_iopath_ps(SDF, instance, *pins, edge)


# OpenSTA runs

def time_case(name: str, library: Path, folder: Path, cases: Path = TIMING_CASES) -> Timing:
    design = read_design(cases / f"{name}.toml", library)
    files = write_design_files(design, library, folder)
    rc = read_rc(find_kit().setrc)
    spef = write_spef(folder / f"{design.name}.spef", design.name, read_wire_plan(files["wires"]), rc,
                      scenario("rho4"))
    return time_design(design, library, files["verilog"], files["sdc"], spef, folder, CELLS)


@pytest.fixture(scope="module")
def timed(library, tmp_path_factory):
    return {name: time_case(name, library, tmp_path_factory.mktemp(name)) for name in (AOI22, BUFX8)}


def test_aoi22_stage_takes_its_own_block(timed):
    timing = timed[AOI22]
    row = timing.rows[1]
    assert (row.instance, row.cell) == ("s2", "AOI22xp33_ASAP7_75t_R")
    assert row.when == OWN, f"s2 is timed in state {row.when}"
    assert abs(row.dcalc_ps - row.gate_ps) <= 0.01, f"s2 dcalc {row.dcalc_ps:.4f} ps, gate {row.gate_ps:.4f} ps"

    # the first block of the edge pair is another state's
    start = next(point for point in timing.points if point.pin == "s2/A1")
    blocks = parse_dcalc((timing.folder / "stages.log").read_text())["s2"]
    first = next(block for block in blocks if (block.from_edge, block.to_edge) == (start.edge, row.edge))
    delay = first.first("Delay", "s2")
    assert abs(delay - row.gate_ps) > 0.01, f"the first {start.edge} -> {row.edge} block already gives {delay} ps"


def test_bufx8_path_within_tables(timed):
    rows = timed[BUFX8].rows
    assert rows[1].cell == "BUFx8_ASAP7_75t_R" and not rows[1].off_table, f"BUFx8 flagged: {rows[1].off_table}"
    flagged = {row.instance: row.off_table for row in rows if row.off_table}
    assert not flagged, f"stages flagged off-table: {flagged}"


@pytest.mark.parametrize("name", [AOI22, BUFX8])
def test_launch_slew_is_input_transition(timed, name):
    slew = timed[name].rows[0].input_slew_ps
    assert abs(slew - 20.0) <= 0.001, f"{name}: launch stage input slew {slew:.4f} ps"


@pytest.mark.parametrize("name", [AOI22, BUFX8])
def test_stage_figures_add_up(timed, name):
    timing = timed[name]
    lead = next(point for point in timing.points if point.pin == "s1/A").arrival_ps - timing.points[0].arrival_ps
    total = lead + sum(row.gate_ps + row.wire_ps for row in timing.rows)
    assert abs(total - timing.arrival_ps) <= 0.01, f"{name}: stages add up to {total:.4f} ps, " \
                                                   f"path arrival {timing.arrival_ps:.4f} ps"


# pending rows of the timing command

ZERO_C2 = StageMiss("s4 NAND2xp33_ASAP7_75t_R B->Y fall->rise: 0.188 ps off, graph 19.5023 ps, "
                    "report_dcalc 19.6903 ps, pi model C2 0 fF", 0.188, True)
WITH_C2 = StageMiss("s2 AOI22xp33_ASAP7_75t_R A1->Y fall->rise: 0.012 ps off, graph 48.1566 ps, "
                    "report_dcalc 48.1686 ps, pi model C2 0.5733 fF", 0.012, False)
SDF_MISS = "read_sdf printed 8 warnings, the first: Warning 191"
REASON = "report_dcalc prints the table at Ceff = C1 where C2 = 0"


def fake_timing(name: str, problems: list[StageMiss]) -> Timing:
    design = Design(name, "R", 0, 0.72, (), ())
    points = [Point("in", "rise", 0.0, 20.0), Point("out", "rise", 50.0, 10.0)]
    return Timing(design, points, [], problems, Path("unused"), Path("unused.sdf"))


@pytest.mark.parametrize("problems, misses, listed, failure", [
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.188 ps"], None),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.1884 ps"], None),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.1876 ps"], None),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.189 ps"], "gives 0.189 ps"),
    ([ZERO_C2], [], [], "has no row stages:rho4/path_fake"),
    ([ZERO_C2], [], [f"stages:rho4/path_other   {REASON}; worst gap 0.188 ps"], "has no row stages:rho4/path_fake"),
    ([ZERO_C2], [], [f"stages:rho5/path_fake   {REASON}; worst gap 0.188 ps"], "has no row stages:rho4/path_fake"),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.187 ps"], "gives 0.187 ps"),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   {REASON}"], "worst gap N ps"),
    ([ZERO_C2], [], [f"stages:rho4/path_fake   worst gap 0.188 ps, worst gap 0.2 ps"], "worst gap N ps"),
    ([ZERO_C2, WITH_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.188 ps"], "where no gap is allowed"),
    ([], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.188 ps"], "drop stages:rho4/path_fake"),
    ([WITH_C2], [], [f"stages:rho4/path_fake   {REASON}; worst gap 0.188 ps"], "where no gap is allowed"),
    ([], [SDF_MISS], ["formats:sdf   why it waits"], None),
    ([], [SDF_MISS], [], "formats:sdf is not in"),
    ([], [], ["formats:sdf   why it waits"], "drop formats:sdf"),
], ids=["stages named", "listed gap just above", "listed gap just below", "listed gap past above",
        "stages unnamed", "other design named",
        "other scenario named", "gap past the named one", "named without its gap", "named with two gaps",
        "gap where C2 > 0", "stages stale", "gap where C2 > 0 on a listed design", "sdf listed", "sdf unlisted",
        "sdf stale"])
def test_timing_pending_rows(monkeypatch, tmp_path, capsys, problems, misses, listed, failure):
    monkeypatch.setattr(path_timing, "time_one", lambda path, *args: (fake_timing(path.stem, problems), misses))
    pending = tmp_path / "pending"
    pending.write_text("# rows the timing command reads\n" + "".join(f"{row}\n" for row in listed))

    try:
        cli.main(["timing", "path_fake.toml", "--pending", str(pending), "--out", str(tmp_path / "out")])
        code = 0
    except SystemExit as stopped:
        code = stopped.code
    errors = capsys.readouterr().err

    if failure is None:
        assert code == 0, f"pending {listed} should pass, it failed with: {errors}"
    else:
        assert code == 1, f"pending {listed} should fail with {failure!r}, it passed"
        assert failure in errors, f"expected {failure!r} in: {errors}"
    if failure == "where no gap is allowed":
        assert "drop" not in errors, errors


@pytest.mark.parametrize("complete, failure", [(True, "did not time"), (False, None)])
def test_row_of_a_design_not_timed(monkeypatch, tmp_path, capsys, complete, failure):
    monkeypatch.setattr(path_timing, "time_one", lambda path, *args: (fake_timing(path.stem, [ZERO_C2]), []))
    pending = tmp_path / "pending"
    pending.write_text(f"stages:rho4/path_fake   {REASON}; worst gap 0.188 ps\n"
                       f"stages:rho4/path_other   {REASON}; worst gap 0.5 ps\n")
    arguments = ["timing", "path_fake.toml", "--pending", str(pending), "--out", str(tmp_path / "out")]
    try:
        cli.main(arguments + (["--complete"] if complete else []))
        code = 0
    except SystemExit as stopped:
        code = stopped.code
    errors = capsys.readouterr().err
    if failure is None:
        assert code == 0, errors
    else:
        assert code == 1 and "stages:rho4/path_other" in errors and failure in errors, errors


@pytest.mark.parametrize("shift, fails", [(0.0095, False), (0.0105, True)])
def test_graph_arc_match_limit(canned, shift, fails):
    # one gate arc just inside or just past the 0.01 ps match with its arrival increment
    design, points, dcalc, edges, arrival = canned
    moved = [replace(arc, delay_ps=arc.delay_ps + shift)
             if arc.role == "combinational" and arc.to_pin == "s3/Y" else arc for arc in edges]
    if fails:
        with pytest.raises(TimingError, match="the graph holds"):
            stage_table(design, points, dcalc, moved, CELLS, arrival)
    else:
        rows, _ = stage_table(design, points, dcalc, moved, CELLS, arrival)
        assert len(rows) == 4


# SDF checks of one timed design

@pytest.mark.parametrize("iopath_shift, arrival_shift, expected", [
    (0.0095, -0.0095, 0),
    (0.0105, 0.0, 1),
    (-0.0105, 0.0, 1),
    (0.0, 0.0105, 1),
    (0.0, -0.0105, 1),
], ids=["both inside", "iopath long", "iopath short", "arrival long", "arrival short"])
def test_sdf_round_trip_limits(monkeypatch, library, tmp_path, iopath_shift, arrival_shift, expected):
    timing = time_case(AOI22, library, tmp_path / "run")
    launch = timing.rows[0]
    monkeypatch.setattr(path_timing.stamod, "time_design", lambda *args, **kwargs: timing)
    monkeypatch.setattr(path_timing.stamod, "sdf_iopath_ps", lambda *args: launch.gate_ps + iopath_shift)
    monkeypatch.setattr(path_timing.stamod, "read_back_sdf", lambda *args: timing.arrival_ps + arrival_shift)
    _, misses = path_timing.time_one(TIMING_CASES / f"{AOI22}.toml", "rho4", library.parent, CELLS,
                                     tmp_path / "out", read_rc(find_kit().setrc))
    assert len(misses) == expected, misses


# report_dcalc on metal 1

def test_metal1_report_dcalc_prints_our_table_at_c1():
    # NAND2xp33 R B->Y rising into 200 um of metal 1: the pi model has C2 = 0, and OpenSTA prints
    # our table at Ceff = C1 while the graph holds a smaller delay
    text = (TIMING_FIXTURES / "path_R_m1_200_nand2.stages.log").read_text()
    [block] = [block for block in parse_dcalc(text)["s4"] if (block.from_edge, block.to_edge) == ("fall", "rise")]
    assert block.pi_c2 == 0.0
    slew, c1 = block.first("input_net_transition", "s4"), block.pi_c1
    printed = block.first("Delay", "s4")

    groups = read_timing_groups(CELLS / "NAND2xp33_ASAP7_75t_R.lib", "NAND2xp33_ASAP7_75t_R")
    [group] = [group for group in groups if (group.output, group.related, group.when) == ("Y", "B", "A")]
    slews, loads, values = group.tables["cell_rise"]
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= c1)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (c1 - loads[j]) / (loads[j + 1] - loads[j])
    hand = ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])
    assert hand == pytest.approx(printed, abs=0.01), f"table at {slew} ps and C1 {c1} fF gives {hand:.4f} ps"

    [arc] = [arc for arc in parse_edges(text) if (arc.from_pin, arc.to_pin, arc.from_edge) == ("s4/B", "s4/Y", "fall")
             and not arc.disabled]
    assert arc.delay_ps < printed - 0.01, f"graph {arc.delay_ps:.4f} ps, printed {printed:.4f} ps"


def test_slew_at_a_held_stage_output_is_that_of_its_state(library, tmp_path):
    """FAx1 R CI->SN when (!A * !B) over 200 um of metals 2-3: the slew at s2/SN is the driver slew of
    the state's own arc, while the default arc and the arcs of other states print larger ones."""
    timing = time_case("hold_R_ci_4_m2m3_200", library, tmp_path, CASES / "sn_hold")
    row = timing.rows[1]
    assert (row.instance, row.input, row.output, row.when) == ("s2", "CI", "SN", "(!A * !B)")
    start = next(point for point in timing.points if point.pin == "s2/CI")
    end = next(point for point in timing.points if point.pin == "s2/SN")
    groups = read_timing_groups(CELLS / f"{row.cell}.lib", row.cell)
    blocks = [block for block in parse_dcalc((timing.folder / "stages.log").read_text())["s2"]
              if block.to_edge == end.edge]
    own = [block for block in blocks if block.from_edge == start.edge
           and row.when in block_whens(block, groups, "s2")]
    assert own, "no report_dcalc block of the state's arc"
    slew = own[0].first("Driver waveform slew", "s2")
    assert abs(end.slew_ps - slew) <= 0.01, f"slew at s2/SN {end.slew_ps:.4f} ps, the state's arc {slew:.4f} ps"
    largest = max(block.first("Driver waveform slew", "s2") for block in blocks)
    assert largest > slew + 100.0, f"the other arcs print at most {largest:.4f} ps, the state's {slew:.4f} ps"
