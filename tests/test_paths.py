import importlib.util
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.netlist import write_flat
from oswirepath.paths import correlate, designs as designmod, pathsim
from oswirepath.paths import report as path_report
from oswirepath.paths.correlate import CorrelateError, StageCompare
from oswirepath.paths.pathsim import PlaybackError
from oswirepath.paths.sta import Point
from oswirepath.paths.spef import network
from oswirepath.paths.wires import read_rc, scenario
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FOUR_STAGES = CASES / "paths" / "path_R_2_m1_0p162.toml"
XOR_STATES = CASES / "paths" / "xor_states_R.toml"
LONG_M1 = CASES / "designs" / "path_R_8_m1_200.toml"
BOUND = path_report.spec_bound("path_error", ROOT / "signoff" / "oswirepath.limits.toml")


@pytest.fixture(scope="module")
def setup(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    flavour_library("R", folder / "lib")
    flat = {"R": write_flat(kit.netlist("R"), [kitmod.cell_name(base, "R") for base in kitmod.PATH_CELLS],
                            folder / "flat" / "R.sp")}
    return folder, flat, read_rc(kit.setrc)


def play(setup, kit, design: Path, name: str):
    folder, flat, rc = setup
    return correlate.play_one(design, "rho4", folder / "lib", ROOT / "lib" / "cells", flat, folder / name, rc, kit)


def spare_networks(setup, timing):
    _, _, rc = setup
    design = timing.design
    return [(wire, network(wire, rc, scenario("rho4"))) for wire in design.wire_plan()[len(design.wires):]]


@pytest.fixture(scope="module")
def four(setup, kit):
    return play(setup, kit, FOUR_STAGES, "four")


@pytest.fixture(scope="module")
def long_m1(setup, kit):
    return play(setup, kit, LONG_M1, "long")


# the deck against the design (review findings 3 and 5)

@pytest.mark.ngspice
def test_deck_ramp_is_the_input_transition_over_0p8(four):
    result, playback, timing = four
    deck = (timing.folder / "path_1.sp").read_text()
    points = pathsim.input_ramp(deck, "deck")
    assert timing.points[0].slew_ps == pytest.approx(20.0, abs=1e-6)
    assert points[0] == (0.0, 0.0) and points[1][0] == pytest.approx(25.0, abs=0.01)


@pytest.mark.ngspice
def test_launch_stage_agrees_with_sta(four):
    result, _, _ = four
    launch = result.stages[0]
    assert len(result.stages) == 4
    assert abs(launch.sta_gate_ps - launch.spice_gate_ps) <= 0.5, launch


@pytest.mark.ngspice
def test_half_the_step_limit_moves_no_arrival(setup, kit, long_m1):
    _, playback, timing = long_m1
    folder, _, _ = setup
    fine = pathsim.play(timing.folder / "path_1.sp", timing.folder / "path_1.subckt", timing.points, timing.design,
                        playback.vdd, playback.temp_c, timing.arrival_ps, folder / "fine", kit.osdi,
                        limit_ps=0.5)
    launch = timing.points[2].pin
    for pin, arrival in playback.arrivals.items():
        if arrival >= playback.arrivals[launch]:
            assert abs(fine.arrivals[pin] - arrival) <= 0.005 * arrival, pin


@pytest.mark.ngspice
def test_stage_figures_add_up_to_the_path(long_m1):
    result, playback, timing = long_m1
    assert sum(row.spice_stage_ps for row in result.stages) == pytest.approx(result.spice_ps, abs=1e-9)
    assert sum(row.sta_stage_ps for row in result.stages) == pytest.approx(result.sta_ps, abs=0.01)
    assert result.spice_ps == pytest.approx(playback.arrival_ps)


# side inputs of XOR-like gates (OpenSTA issue 474)

@pytest.mark.ngspice
def test_xor_side_inputs_sit_at_their_states(setup, kit):
    _, playback, timing = play(setup, kit, XOR_STATES, "xor")
    deck = (timing.folder / "path_1.sp").read_text()
    levels = pathsim.stage_sources(deck, "deck")
    assert levels["s2"]["A"] == 0.0 and levels["s3"]["A"] == pytest.approx(playback.vdd)
    swapped = deck.replace("s2/A 0 0.000", "s2/A 0 0.700")
    assert swapped != deck
    with pytest.raises(PlaybackError, match="s2/A is tied to 0.7 V"):
        pathsim.check_side_inputs(swapped, timing.design, playback.vdd, "deck")


# a deck that cannot be read or run

def points(pins=("in", "s1/A", "s1/Y", "out"), edges=("rise", "rise", "fall", "fall")):
    return [Point(pin, edge, 0.0, 20.0) for pin, edge in zip(pins, edges)]


def test_arrivals_are_taken_from_the_input_crossing():
    output = "arrival0 = 1.25e-11\narrival1 = 1.26e-11\narrival2 = 2.0e-11\narrival3 = 2.1e-11\n"
    arrivals = pathsim.parse_arrivals(output, points(), "deck")
    assert arrivals["in"] == 0.0 and arrivals["out"] == pytest.approx(8.5)


@pytest.mark.parametrize("output, match", [
    ("arrival0 = 1.25e-11\narrival1 = 1.26e-11\narrival3 = 2.1e-11\n", r"no fall crossing measured at s1/Y"),
    ("arrival0 = 1.25e-11\narrival1 = 1.26e-11\narrival2 = 2.0e-1x\narrival3 = 2.1e-11\n", "not a number"),
    ("arrival0 = 1.25e-11\narrival1 = 1.26e-11\narrival2 = nan\narrival3 = 2.1e-11\n", "not a finite"),
    ("arrival0 = 1.25e-11\narrival0 = 1.26e-11\n", "printed twice"),
], ids=["missing", "garbled", "nan", "twice"])
def test_missing_or_garbled_arrival_fails(output, match):
    with pytest.raises(PlaybackError, match=match):
        pathsim.parse_arrivals(output, points(), "deck")


@pytest.mark.ngspice
def test_ngspice_error_fails_with_the_design_named(setup, kit, four, tmp_path):
    _, playback, timing = four
    deck = tmp_path / "path_1.sp"
    deck.write_text((timing.folder / "path_1.sp").read_text().replace('.include "path_1.subckt"',
                                                                       '.include "nosuchfile.subckt"'))
    with pytest.raises(PlaybackError, match=f"{timing.design.name}: ngspice failed"):
        pathsim.play(deck, timing.folder / "path_1.subckt", timing.points, timing.design, playback.vdd,
                     playback.temp_c, timing.arrival_ps, tmp_path / "run", kit.osdi, spares=spare_networks(setup, timing))


@pytest.mark.ngspice
def test_measurement_that_never_crosses_fails_with_the_pin_named(setup, kit, four, tmp_path):
    _, playback, timing = four
    flipped = list(timing.points)
    flipped[2] = replace(flipped[2], edge="rise" if flipped[2].edge == "fall" else "fall")
    with pytest.raises(PlaybackError, match=f"no {flipped[2].edge} crossing measured at {flipped[2].pin}"):
        pathsim.play(timing.folder / "path_1.sp", timing.folder / "path_1.subckt", flipped, timing.design,
                     playback.vdd, playback.temp_c, timing.arrival_ps, tmp_path / "run", kit.osdi,
                     spares=spare_networks(setup, timing))


def test_rewrite_sets_transient_temperature_load_and_measures(setup, four):
    _, playback, timing = four
    deck = (timing.folder / "path_1.sp").read_text()
    text = pathsim.rewrite(deck, timing.points, timing.design, 0.7, 25.0, 100.4)
    assert ".tran 1p 401p 0 2p" in text and ".temp 25" in text and ".option klu" in text
    assert "cport_load out 0 0.72f" in text and ".print" not in text
    measures = [line for line in text.splitlines() if line.startswith(".meas")]
    assert len(measures) == 3 * len(timing.points)
    for point, (half, early, late) in zip(timing.points, zip(measures[0::3], measures[1::3], measures[2::3])):
        first, second = ("0.07", "0.63") if point.edge == "rise" else ("0.63", "0.07")
        assert f"v({point.pin})=0.35 {point.edge}=1" in half
        assert f"v({point.pin})={first} {point.edge}=1" in early and f"v({point.pin})={second} {point.edge}=1" in late
    with pytest.raises(PlaybackError, match="one .tran"):
        pathsim.rewrite(deck + ".tran 1p 2p\n", timing.points, timing.design, 0.7, 25.0, 100.0)


@pytest.mark.parametrize("ramp, match", [
    ([(0.0, 0.0), (25.02, 0.7)], "takes 25.0200 ps"),
    ([(0.0, 0.7), (25.0, 0.0)], "no rise ramp"),
], ids=["long ramp", "falling"])
def test_ramp_other_than_the_transition_fails(ramp, match):
    with pytest.raises(PlaybackError, match=match):
        pathsim.check_ramp(ramp, 20.0, "rise", 0.7, "deck")


# the comparison (review finding 1)

def stage(number: int, sta: float, spice: float) -> StageCompare:
    return StageCompare(number, f"s{number}", "INVx1_ASAP7_75t_R", "A->Y", "default", "rise", 20.0, 20.0, 0.0, 0.5,
                        sta, sta, 0.0, spice, 0.0, sta - spice, 0.0, sta, spice, (sta - spice) / spice * 100, "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_is_the_largest_gap_in_either_sense(order):
    rows = [stage(1, 10.0, 9.0), stage(2, 10.0, 12.5), stage(3, 10.0, 10.5)][::order]
    assert correlate.worst_stage(rows).stage == 2


@pytest.mark.ngspice
def test_stage_delays_by_hand(long_m1):
    result, playback, timing = long_m1
    arrivals = playback.arrivals
    third = result.stages[2]
    assert third.spice_gate_ps == pytest.approx(arrivals["s3/Y"] - arrivals["s3/A2"])
    assert third.spice_wire_ps == pytest.approx(arrivals["s4/B"] - arrivals["s3/Y"])
    assert third.sta_stage_ps == pytest.approx(third.sta_gate_ps + third.sta_wire_ps)
    assert result.error_pct == pytest.approx((result.sta_ps - result.spice_ps) / result.spice_ps * 100)


@pytest.mark.ngspice
def test_one_spice_delay_scaled_by_1p2_misses_the_gate(long_m1):
    result, playback, timing = long_m1
    arrivals = dict(playback.arrivals)
    # the second stage's SPICE gate delay, 1.2 times longer, delays every later pin by the extra
    extra = 0.2 * (arrivals["s2/Y"] - arrivals["s2/A"])
    names = list(arrivals)
    for pin in names[names.index("s2/Y"):]:
        arrivals[pin] += extra
    scaled = correlate.compare(timing, arrivals, playback.slews)
    assert scaled.stages[1].spice_gate_ps == pytest.approx(1.2 * result.stages[1].spice_gate_ps)
    row = correlate.result_row(scaled, "rho4", "0" * 16, False)
    copied = pd.DataFrame([row, {**row, "design": "copy", "spice_ps": 1.2 * row["spice_ps"],
                                 "error_pct": correlate.path_error_pct(row["sta_ps"], 1.2 * row["spice_ps"])}])
    missed = path_report.misses(path_report.check_rows(copied, "copy"), BOUND)
    assert "copy" in list(missed["design"])


def test_compare_without_a_spice_arrival_fails(long_m1):
    _, playback, timing = long_m1
    arrivals = dict(playback.arrivals)
    del arrivals["s4/B"]
    with pytest.raises(CorrelateError, match="no SPICE arrival at s4/B"):
        correlate.compare(timing, arrivals, playback.slews)


# the gate and the committed results

def frame(errors, digest="0123456789abcdef", off=None):
    rows = []
    for index, error in enumerate(errors):
        spice = 100.0
        rows.append({"flavour": "R", "design": f"d{index}", "seed": index, "stages": 4, "group": "m1",
                     "length_um": 0.162, "scenario": "rho4", "sta_ps": spice * (1 + error / 100), "spice_ps": spice,
                     "error_pct": error, "worst_stage": "1 INVx1_ASAP7_75t_R A->Y", "worst_stage_error_ps": 0.1,
                     "slew_error_worst_pct": -5.0, "off_table": (off or {}).get(index, ""), "retried": 0,
                     "library_digest": digest})
    return pd.DataFrame(rows, columns=correlate.RESULT_COLUMNS)


def test_bound_is_the_locked_spec_row():
    assert BOUND == 10


def test_just_past_the_bound_misses_in_either_sense():
    missed = path_report.misses(frame([BOUND - 0.01, BOUND + 0.01, -(BOUND + 0.01), -(BOUND - 0.01)]), BOUND)
    assert list(missed["design"]) == ["d1", "d2"]


def test_off_table_paths_are_not_judged():
    rows = frame([3.0, 25.0], off={1: "slew 3000 outside 5..2560"})
    assert list(path_report.judged(rows)["design"]) == ["d0"]
    assert path_report.misses(rows, BOUND).empty


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_is_the_largest_error_in_size(order):
    rows = frame([4.0, -7.5, 6.0][::order])
    assert path_report.worst(rows)["error_pct"] == -7.5


def committed(tmp_path, rows, digest="0123456789abcdef") -> Path:
    path = tmp_path / "paths_nominal.csv"
    path_report.write_csv(rows, path, path_report.stamp("abc1234", digest))
    return path


def test_committed_results_read_back(tmp_path):
    run, rows = path_report.committed_for(committed(tmp_path, frame([1.0, -2.0])), "0123456789abcdef")
    assert run == "abc1234" and list(rows["error_pct"]) == pytest.approx([1.0, -2.0])


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("0123456789abcdef", "fedcba9876543210"), "made with libraries fedcba9876543210"),
    (lambda text: "\n".join(text.splitlines()[1:]), "no stamp"),
    (lambda text: text.replace(",100,", ",1x0,", 1), "garbled spice_ps"),
    (lambda text: text.replace(",-2,", ",-3,", 1), "not STA minus SPICE"),
    (lambda text: text.splitlines()[0] + "\n", "no rows|garbled"),
], ids=["other libraries", "no stamp", "garbled", "wrong error", "no rows"])
def test_committed_results_that_do_not_hold_fail(tmp_path, change, match):
    path = committed(tmp_path, frame([1.0, -2.0]))
    path.write_text(change(path.read_text()))
    with pytest.raises(path_report.ReportError, match=match):
        path_report.committed_for(path, "0123456789abcdef")


def test_missing_committed_results_fail(tmp_path):
    with pytest.raises(path_report.ReportError, match="cannot read"):
        path_report.committed_for(tmp_path / "none.csv", "0123456789abcdef")


def test_missing_result_of_a_design_fails(tmp_path):
    with pytest.raises(path_report.ReportError, match="no result"):
        path_report.read_results([tmp_path / "d0" / "result.csv"])


# the pin figure chosen on paths

@pytest.mark.parametrize("order", [1, -1])
def test_figure_with_the_smallest_worst_path_error_is_chosen(order):
    figures = [("full", frame([15.6, 2.0])), ("delay", frame([-3.2, 1.0])), ("slew", frame([13.4, 2.0]))][::order]
    assert path_report.choose_figure(dict(figures)) == "delay"


def test_figures_that_tie_fail():
    with pytest.raises(path_report.ReportError, match="tie"):
        path_report.choose_figure({"full": frame([3.201]), "delay": frame([-3.2])})


def test_committed_figure_choice_is_the_written_figure():
    from oswirepath.cells import pincap, pinstudy
    run, digest, chosen = path_report.read_figure_choice(ROOT / "doc" / "results" / "pin_figure_paths.csv")
    assert chosen == pincap.WRITTEN_FIGURE
    assert digest == pinstudy.figures_digest(pinstudy.library_figures(ROOT / "lib" / "cells")), \
        "the pin figures changed after the path comparison; run make pin-figures again"


# the design set

def test_design_set_holds_every_cell_kind_of_each_flavour(tmp_path):
    chains = designmod.read_set(ROOT / "designs" / "set.toml")
    for flavour in kitmod.FLAVOURS:
        library = flavour_library(flavour, tmp_path / flavour)
        drawn = designmod.draw_set([chain for chain in chains if chain.flavour == flavour], tmp_path / flavour,
                                   groups=["m1"], lengths=[200.0])
        assert len(drawn) == 4
        kinds = {kitmod.split_cell_name(stage.cell)[0] for design in drawn for stage in design.stages}
        held = {kitmod.split_cell_name(cell)[0] for cell in designmod.library_cells(library)}
        assert kinds == held, flavour


def test_design_set_draws_the_committed_sample_again(tmp_path):
    library = flavour_library("SL", tmp_path)
    [chain] = [chain for chain in designmod.read_set(ROOT / "designs" / "set.toml") if (chain.flavour, chain.seed) == ("SL", 3)]
    [design] = designmod.draw_set([chain], tmp_path, groups=["m2m3"], lengths=[90.6])
    text = designmod.design_text(design, designmod.command_words(design, chain.stages))
    assert text == (CASES / "designs" / "path_SL_3_m2m3_90p6.toml").read_text()


@pytest.mark.parametrize("text, match", [
    ('[[chain]]\nflavour = "R"\nseeds = [1, 1]\n', "distinct"),
    ('[[chain]]\nflavour = "X"\nseeds = [1]\n', "unknown or given twice"),
    ('[[chain]]\nflavour = "R"\nseeds = [1]\nstages = { 1 = 13 }\n', "13 stages"),
    ('[[chain]]\nflavour = "R"\nseeds = [1]\n[[chain]]\nflavour = "R"\nseeds = [2]\n', "given twice"),
    ("chain = 3\n", "needs"),
    ("[[chain\n", "cannot read"),
], ids=["repeated seed", "unknown flavour", "too many stages", "flavour twice", "not a table", "garbled"])
def test_garbled_design_set_fails(tmp_path, text, match):
    path = tmp_path / "set.toml"
    path.write_text(text)
    with pytest.raises(designmod.DesignError, match=match):
        designmod.read_set(path)


@pytest.mark.ngspice
def test_negative_stage_delay_is_judged_over_its_size(long_m1):
    _, playback, timing = long_m1
    arrivals = dict(playback.arrivals)
    # a slow ramp into the receiver lets its output cross 50% before its input
    arrivals["s7/Y"] = arrivals["out"] = arrivals["s7/A"] - 2.0
    last = correlate.compare(timing, arrivals, playback.slews).stages[-1]
    assert last.spice_stage_ps == pytest.approx(-2.0)
    assert last.stage_error_pct == pytest.approx((last.sta_stage_ps + 2.0) / 2.0 * 100)


# slews at the pins

def test_slew_runs_between_the_thresholds_in_the_edge_order():
    output = ("early0 = 2.5e-12\nlate0 = 2.25e-11\nearly1 = 3.0e-12\nlate1 = 2.3e-11\n"
              "early2 = 1.8e-11\nlate2 = 2.9e-11\nearly3 = 1.9e-11\nlate3 = 3.0e-11\n")
    slews = pathsim.parse_slews(output, points(), "deck")
    assert slews == pytest.approx({"in": 20.0, "s1/A": 20.0, "s1/Y": 11.0, "out": 11.0})


@pytest.mark.parametrize("output, match", [
    ("early0 = 2.5e-12\nlate0 = 2.25e-11\nearly1 = 3.0e-12\nlate1 = 2.3e-11\nearly2 = 1.8e-11\n"
     "early3 = 1.9e-11\nlate3 = 3.0e-11\n", "no fall late slew threshold measured at s1/Y"),
    ("early0 = 2.5e-12\nlate0 = 2.25e-11\nearly1 = 3.0e-12\nlate1 = 2.3e-11\nearly2 = 2.9e-11\n"
     "late2 = 1.8e-11\nearly3 = 1.9e-11\nlate3 = 3.0e-11\n", "cross out of order"),
], ids=["missing", "out of order"])
def test_missing_or_reversed_slew_fails(output, match):
    with pytest.raises(PlaybackError, match=match):
        pathsim.parse_slews(output, points(), "deck")


@pytest.mark.ngspice
def test_slew_error_by_hand(long_m1):
    result, playback, timing = long_m1
    fourth = result.stages[3]
    spice = playback.slews["s4/B"]
    assert fourth.spice_input_slew_ps == pytest.approx(spice)
    assert fourth.slew_error_pct == pytest.approx((fourth.input_slew_ps - spice) / spice * 100)
    assert result.slew_error_worst_pct == max((row.slew_error_pct for row in result.stages[1:]), key=abs)


# the nominal run is the whole set, and the figure was chosen off the sample

def test_committed_run_holds_exactly_the_set():
    names = designmod.set_names(designmod.read_set(ROOT / "designs" / "set.toml"))
    rows = frame([1.0] * 3)
    rows["design"] = names[:3]
    path_report.check_complete(rows, names[:3], "run")
    with pytest.raises(path_report.ReportError, match="lacking"):
        path_report.check_complete(rows.iloc[1:], names[:3], "run")
    with pytest.raises(path_report.ReportError, match="not in the set"):
        path_report.check_complete(rows, names[:2], "run")


def test_committed_nominal_run_is_the_set():
    _, _, rows = path_report.read_committed(ROOT / "doc" / "results" / "paths_nominal.csv")
    path_report.check_complete(rows, designmod.set_names(designmod.read_set(ROOT / "designs" / "set.toml")), "run")


def test_figure_chosen_on_the_sample_fails():
    path_report.check_held_out({("R", 1), ("L", 2)}, {("R", 8), ("L", 7)}, "choice")
    with pytest.raises(path_report.ReportError, match="sample's chains"):
        path_report.check_held_out({("R", 1), ("R", 8)}, {("R", 8), ("L", 7)}, "choice")


def test_committed_figure_choice_is_held_out_from_the_sample():
    sample = {designmod.chain_of(path.stem) for path in (CASES / "designs").glob("*.toml")}
    assert len(sample) == 3
    path_report.check_held_out(path_report.figure_chains(ROOT / "doc" / "results" / "pin_figure_paths.csv"),
                               sample, "choice")


@pytest.mark.parametrize("name, chain", [("path_SL_3_m2m3_90p6", ("SL", 3)), ("path_R_12_m1_0p162", ("R", 12))])
def test_chain_of_a_design_name(name, chain):
    assert designmod.chain_of(name) == chain


def test_chain_of_another_name_fails():
    with pytest.raises(designmod.DesignError, match="not the name"):
        designmod.chain_of("xor_states_R")


# the four-stage design holds FAx1 with its spare output SN, which both decks carry a copy on
@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["long_m1", "four"])
def test_our_own_deck_gives_the_same_output_arrival(setup, kit, request, name):
    folder, flat, rc = setup
    _, playback, timing = request.getfixturevalue(name)
    arrival, difference = correlate.deck_crosscheck(timing, playback, folder / "lib" / "oswirepath_R_tt.lib",
                                                    flat["R"], rc, "rho4", kit, folder / f"own_{name}")
    assert difference < 0.05, (arrival, playback.arrival_ps)


# the spare output's copy in the played deck

@pytest.mark.ngspice
def test_played_deck_holds_the_spare_outputs_copy(setup, kit, four):
    folder, flat, rc = setup
    _, _, timing = four
    design = timing.design
    assert [(spare.instance, spare.output) for spare in design.spares] == [("s2", "SN")]
    wire = design.wire_plan()[-1]
    parasitics = network(wire, rc, scenario("rho4"))
    text = (timing.folder / "spice" / "playback.sp").read_text()
    block = re.search(r"^\.subckt stage\d+ .*?^\* Gate s2 .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    resistors = [line.split() for line in block.splitlines() if line.startswith("rs2_SN_")]
    capacitors = [line.split() for line in block.splitlines() if line.startswith("cs2_SN_")]
    assert resistors[0][1] == "s2/SN" and resistors[-1][2] == "s2_SN_load/A"
    assert sum(float(words[3]) for words in resistors) == \
        pytest.approx(sum(ohms for _, _, ohms in parasitics.resistors), rel=1e-5)
    assert sum(float(words[3]) for words in capacitors) * 1e15 == \
        pytest.approx(parasitics.total_capacitance, rel=1e-5)
    assert "xs2_SN_load s2_SN_load/VSS s2_SN_load/VDD s2_SN_load/A s2_SN_load/Y INVx1_ASAP7_75t_R" \
        in block.splitlines()
    assert not re.search(r"s2_SN_load/Y", text.replace(
        "xs2_SN_load s2_SN_load/VSS s2_SN_load/VDD s2_SN_load/A s2_SN_load/Y", "")), "the receiver's Y is not open"


@pytest.mark.parametrize("change, match", [
    (("* Gate s2 ", "* Gate s9 "), "0 stages of gate s2"),
    (("s2/SN FAx1", "s2/XX FAx1"), "has no s2/SN node"),
])
def test_deck_without_the_spare_gate_fails(four, change, match):
    _, _, timing = four
    design = timing.design
    text = (timing.folder / "path_1.sp").read_text()
    assert change[0] in text
    wire = design.wire_plan()[-1]
    with pytest.raises(pathsim.PlaybackError, match=match):
        pathsim.add_spares(text.replace(*change), design, [(wire, None)], {"INVx1_ASAP7_75t_R": ["VSS", "VDD", "A", "Y"]},
                           0.7, design.name)


def test_deck_without_the_receiver_cell_fails(four):
    _, _, timing = four
    design = timing.design
    text = (timing.folder / "path_1.sp").read_text()
    with pytest.raises(pathsim.PlaybackError, match="no INVx1_ASAP7_75t_R for the spare s2_SN"):
        pathsim.add_spares(text, design, [(design.wire_plan()[-1], None)], {}, 0.7, design.name)


@pytest.mark.parametrize("which", ["none", "path net"])
def test_spare_networks_that_are_not_the_spares_fail(four, tmp_path, which):
    _, _, timing = four
    plan = timing.design.wire_plan()
    spares = [] if which == "none" else [(plan[0], None)]
    with pytest.raises(pathsim.PlaybackError, match=r"are not those of the spare outputs \['s2_SN'\]"):
        pathsim.play(timing.folder / "path_1.sp", timing.folder / "path_1.subckt", timing.points, timing.design, 0.7,
                     25.0, timing.arrival_ps, tmp_path, Path("none.osdi"), spares=spares)


def test_spare_node_already_loaded_fails(four):
    _, _, timing = four
    design = timing.design
    text = (timing.folder / "path_1.sp").read_text()
    loaded = text.replace("* Gate s2 ", "cextra s2/SN 0 1f\n* Gate s2 ", 1)
    with pytest.raises(pathsim.PlaybackError, match="s2/SN is on 2 elements of the deck"):
        pathsim.add_spares(loaded, design, [(design.wire_plan()[-1], None)], {"INVx1_ASAP7_75t_R": ["VSS", "VDD", "A", "Y"]},
                           0.7, design.name)


# libraries with another pin figure written

@pytest.mark.parametrize("cell", ["XOR2xp5_ASAP7_75t_SL", "FAx1_ASAP7_75t_R"])
def test_refigure_changes_only_the_input_capacitances(cell):
    from oswirepath.cells import pincap, pinstudy
    from oswirepath.cells.liberty import refigure
    path = ROOT / "lib" / "cells" / f"{cell}.lib"
    text = path.read_text()
    pins = {pin: values for (name, pin), values in pinstudy.library_figures(path.parent).items() if name == cell}
    assert refigure(text, pins, pincap.WRITTEN_FIGURE, str(path)) == text
    other = refigure(text, pins, "full", str(path))
    changed = [(old, new) for old, new in zip(text.splitlines(), other.splitlines()) if old != new]
    assert changed and all("capacitance" in old and "capacitance" in new for old, new in changed)
    assert len(other.splitlines()) == len(text.splitlines())


# limits just inside and just past, and inputs that cannot be read

@pytest.mark.parametrize("ramp, passes", [(25.009, True), (25.011, False), (24.991, True), (24.989, False)])
def test_ramp_limit(ramp, passes):
    points = [(0.0, 0.0), (ramp, 0.7)]
    if passes:
        pathsim.check_ramp(points, 20.0, "rise", 0.7, "deck")
    else:
        with pytest.raises(PlaybackError, match="input ramp takes"):
            pathsim.check_ramp(points, 20.0, "rise", 0.7, "deck")


@pytest.mark.parametrize("level, passes", [(0.6991, True), (0.6989, False)])
def test_ramp_level_limit(level, passes):
    points = [(0.0, 0.0), (25.0, level)]
    if passes:
        pathsim.check_ramp(points, 20.0, "rise", 0.7, "deck")
    else:
        with pytest.raises(PlaybackError, match="no rise ramp"):
            pathsim.check_ramp(points, 20.0, "rise", 0.7, "deck")


@pytest.mark.parametrize("source, match", [
    ("v1 in 0 pwl(\n+0.000e+00 0.000e+00\n+2.5e-11 seven\n+)\n", "not a number"),
    ("v1 in 0 pwl(\n+0.000e+00\n+)\n", "unreadable PWL point"),
    ("v1 other 0 pwl(\n+0 0\n+)\n", "0 PWL sources"),
], ids=["garbled level", "half a point", "no source on in"])
def test_garbled_input_source_fails(source, match):
    with pytest.raises(PlaybackError, match=match):
        pathsim.input_ramp(source, "deck")


def xor_deck(level: str) -> str:
    return (".subckt stage3 s2/Y s3/B s3/Y\n* Gate s3 B -> Y\nxs3 s3/VSS s3/VDD s3/A s3/B s3/Y XOR2xp5_ASAP7_75t_R\n"
            f"v1 s3/VSS 0 0.000\nv2 s3/VDD 0 0.700\nv3 s3/A 0 {level}\n.ends\n")


def xor_design():
    stage = designmod.Stage("s3", "XOR2xp5_ASAP7_75t_R", "B", "Y", (("A", 1),), "negative_unate")
    return designmod.Design("xor", "R", 0, 0.72, (stage,), ())


@pytest.mark.parametrize("level, passes", [("0.6991", True), ("0.6989", False), ("0.7009", True), ("0.7011", False)])
def test_side_input_level_limit(level, passes):
    if passes:
        pathsim.check_side_inputs(xor_deck(level), xor_design(), 0.7, "deck")
    else:
        with pytest.raises(PlaybackError, match="s3/A is tied to"):
            pathsim.check_side_inputs(xor_deck(level), xor_design(), 0.7, "deck")


@pytest.mark.parametrize("deck, match", [
    (xor_deck("0.700").replace("v3 s3/A 0 0.700\n", ""), "s3/A has no source"),
    (xor_deck("0.700").replace("* Gate s3", "* Gate s9"), "no gate s3"),
    (xor_deck("high"), "not a number"),
], ids=["no source", "no gate", "garbled level"])
def test_side_input_missing_or_garbled_fails(deck, match):
    with pytest.raises(PlaybackError, match=match):
        pathsim.check_side_inputs(deck, xor_design(), 0.7, "deck")


# the retry on a numerical stop

STOP = "doAnalyses: TRAN:  Timestep too small; time = 9.74e-10\n"


def fake_runs(monkeypatch, outputs):
    calls = []

    def run(path):
        calls.append(path.read_text())
        return outputs[len(calls) - 1], 0, 1.0
    monkeypatch.setattr(pathsim, "_run", run)
    monkeypatch.setattr(pathsim.shutil, "which", lambda name: "/usr/bin/ngspice")
    return calls


def test_numerical_stop_runs_once_more_with_gear_and_half_the_limit(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [STOP, "arrival0 = 1e-11\n"])
    run = pathsim.run_transient(lambda limit, gear: f"limit {limit} gear {gear}", tmp_path, "deck", Path("x.osdi"),
                                "deck", log=lambda text: None)
    assert calls == ["limit 2.0 gear False", "limit 1.0 gear True"]
    assert (run.runs, run.retried, run.cpu_s) == (2, True, 2.0)


def test_second_numerical_stop_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [STOP, STOP])
    with pytest.raises(PlaybackError, match="Timestep too small"):
        pathsim.run_transient(lambda limit, gear: "", tmp_path, "deck", Path("x.osdi"), "deck", log=lambda text: None)


def test_clean_run_is_not_retried(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["arrival0 = 1e-11\n", STOP])
    run = pathsim.run_transient(lambda limit, gear: "", tmp_path, "deck", Path("x.osdi"), "deck")
    assert len(calls) == 1 and not run.retried


@pytest.mark.parametrize("output, status, match", [
    ("Error: unknown subckt: xs1\n", 0, "ngspice printed"),
    ("", 1, "exit 1"),
], ids=["error line", "exit status"])
def test_ngspice_error_or_exit_fails(monkeypatch, tmp_path, output, status, match):
    monkeypatch.setattr(pathsim, "_run", lambda path: (output, status, 1.0))
    monkeypatch.setattr(pathsim.shutil, "which", lambda name: "/usr/bin/ngspice")
    with pytest.raises(PlaybackError, match=match):
        pathsim.run_transient(lambda limit, gear: "", tmp_path, "deck", Path("x.osdi"), "deck")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pathsim.shutil, "which", lambda name: None)
    with pytest.raises(PlaybackError, match="not on PATH"):
        pathsim.run_transient(lambda limit, gear: "", tmp_path, "deck", Path("x.osdi"), "deck")


# the comparison's own figures

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slew_error_leaves_out_the_launch_ramp(order):
    rows = [replace(stage(1, 10.0, 10.0), slew_error_pct=-30.0)]
    rows += [replace(stage(number, 10.0, 10.0), slew_error_pct=error)
             for number, error in zip((2, 3, 4), [-5.0, 7.0, -9.0][::order])]
    result = correlate.PathCompare(xor_design(), rows, 40.0, 40.0)
    assert result.slew_error_worst_pct == -9.0


@pytest.mark.parametrize("sta, spice", [(10.0, 0.0), (10.0, -1.0), (math.nan, 10.0)])
def test_path_error_without_a_positive_spice_arrival_fails(sta, spice):
    with pytest.raises(CorrelateError, match="no path error"):
        correlate.path_error_pct(sta, spice)


@pytest.mark.ngspice
def test_zero_stage_delay_fails(long_m1):
    _, playback, timing = long_m1
    arrivals = dict(playback.arrivals)
    arrivals["s7/Y"] = arrivals["out"] = arrivals["s7/A"]
    with pytest.raises(CorrelateError, match="stage 7: SPICE stage delay is zero"):
        correlate.compare(timing, arrivals, playback.slews)


def test_library_digest_of_a_missing_library_fails(tmp_path):
    with pytest.raises(CorrelateError, match="cannot read"):
        correlate.library_digest(tmp_path)


@pytest.mark.ngspice
def test_stage_table_reads_back_and_garbled_fails(long_m1, tmp_path):
    result, _, timing = long_m1
    folder = tmp_path / "read"
    shutil.copytree(timing.folder, folder)
    pd.DataFrame([correlate.result_row(result, "rho4", "0" * 16, False)]).to_csv(folder / "result.csv", index=False)
    read = correlate.read_compare(folder)
    assert [row.cell for row in read.stages] == [row.cell for row in result.stages]
    assert [row.stage_error_pct for row in read.stages] == pytest.approx([row.stage_error_pct for row in result.stages],
                                                                          rel=1e-5)
    assert read.sta_ps == pytest.approx(result.sta_ps) and read.spice_ps == pytest.approx(result.spice_ps)
    (folder / "correlation.csv").write_text("stage,cell\n1,INVx1\n")
    with pytest.raises(CorrelateError, match="garbled"):
        correlate.read_compare(folder)
    (folder / "result.csv").unlink()
    with pytest.raises(CorrelateError, match="no stage table"):
        correlate.read_compare(folder)


# the report's inputs

@pytest.mark.parametrize("text, match", [
    ('[[spec]]\nname = "other"\nmax = 1\n', "no single spec row"),
    ('[[spec]]\nname = "path_error"\nmin = 1\n', "no single spec row"),
    ("[[spec\n", "cannot read"),
], ids=["no row", "no max", "garbled"])
def test_spec_bound_that_cannot_be_read_fails(tmp_path, text, match):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(path_report.ReportError, match=match):
        path_report.spec_bound("path_error", limits)


def test_duplicate_or_garbled_result_rows_fail():
    rows = frame([1.0, 2.0])
    rows.loc[1, "design"] = "d0"
    with pytest.raises(path_report.ReportError, match="listed twice"):
        path_report.check_rows(rows, "rows")
    rows = frame([1.0])
    rows["retried"] = 2
    with pytest.raises(path_report.ReportError, match="retried must be 0 or 1"):
        path_report.check_rows(rows, "rows")


@pytest.mark.parametrize("delta, passes", [(0.0009, True), (0.0011, False)])
def test_error_column_limit(delta, passes):
    rows = frame([2.0])
    rows["error_pct"] = 2.0 + delta
    if passes:
        path_report.check_rows(rows, "rows")
    else:
        with pytest.raises(path_report.ReportError, match="not STA minus SPICE"):
            path_report.check_rows(rows, "rows")


@pytest.mark.parametrize("apart, chosen", [(0.006, "delay"), (0.004, None)])
def test_figure_tie_limit(apart, chosen):
    figures = {"full": frame([3.2 + apart]), "delay": frame([-3.2])}
    if chosen:
        assert path_report.choose_figure(figures) == chosen
    else:
        with pytest.raises(path_report.ReportError, match="tie"):
            path_report.choose_figure(figures)


@pytest.mark.parametrize("text, match", [
    ("# no stamp\nfigure,flavour,seed\nfull,R,1\n", "no figure choice"),
    ("", "cannot read"),
], ids=["no stamp", "empty"])
def test_figure_choice_without_a_stamp_fails(tmp_path, text, match):
    path = tmp_path / "choice.csv"
    path.write_text(text)
    with pytest.raises(path_report.ReportError, match=match):
        path_report.read_figure_choice(path)


@pytest.mark.parametrize("text, match", [
    ("# stamp\nfigure,design\nfull,d0\n", "no flavour and seed"),
    ("# stamp\n", "garbled"),
], ids=["no chains", "no rows"])
def test_figure_chains_that_cannot_be_read_fail(tmp_path, text, match):
    path = tmp_path / "choice.csv"
    path.write_text(text)
    with pytest.raises(path_report.ReportError, match=match):
        path_report.figure_chains(path)


def test_missing_figure_choice_fails(tmp_path):
    with pytest.raises(path_report.ReportError, match="cannot read"):
        path_report.figure_chains(tmp_path / "none.csv")


def test_receiving_slews_of_a_missing_stage_table_fail(tmp_path):
    with pytest.raises(path_report.ReportError, match="no stage table"):
        path_report.receiving_slews([tmp_path / "d0"])
    (tmp_path / "d1").mkdir()
    (tmp_path / "d1" / "correlation.csv").write_text("stage,cell\n1,INVx1\n2,INVx1\n")
    with pytest.raises(path_report.ReportError, match="no slew errors"):
        path_report.receiving_slews([tmp_path / "d1"])


# the paths bench as sign-off runs it, with the playback replaced

def bench(monkeypatch, tmp_path, capsys, play, digest=None, designs=None):
    from types import SimpleNamespace

    from oswirepath import cli
    _, committed_digest, _ = path_report.read_committed(ROOT / "doc" / "results" / "paths_nominal.csv")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cli, "write_flat", lambda netlist, cells, out: out)
    monkeypatch.setattr(correlate, "library_digest", lambda libraries: digest or committed_digest)
    monkeypatch.setattr(correlate, "deck_crosscheck", lambda *args: (100.0, 0.25))

    def played(path, *args):
        name = Path(path).stem
        design = SimpleNamespace(name=name, flavour=name.split("_")[1])
        return play(SimpleNamespace(design=design, sta_ps=100.0, spice_ps=100.0)), SimpleNamespace(arrival_ps=100.0), None
    monkeypatch.setattr(correlate, "play_one", played)
    if designs is None:
        designs = [str(CASES / "designs" / f"{name}.toml") for name in ("path_R_8_m1_200", cli.CROSSCHECK_DESIGN)]
    try:
        cli.main(["paths-bench", *designs, "--out", str(tmp_path)])
        code = 0
    except SystemExit as stop:
        code = stop.code
    out = capsys.readouterr()
    return code, out.out, out.err


def sample_result(error, off=""):
    def make(result):
        result.error_pct, result.off_table = error, off
        return result
    return make


def test_bench_takes_the_worst_of_sample_and_committed_run(monkeypatch, tmp_path, capsys):
    code, out, _ = bench(monkeypatch, tmp_path, capsys, sample_result(-12.5))
    assert code == 0 and "path_error_worst_pct = 12.5" in out and "deck_crosscheck_pct = 0.25" in out
    code, out, _ = bench(monkeypatch, tmp_path, capsys, sample_result(1.0))
    assert code == 0 and "path_error_worst_pct = 7.28378" in out and "paths_judged = 242" in out


@pytest.mark.parametrize("folder, count, named, missing", [
    ("sn_chains", 48, {"sn_L_ci_m2m3_200", "sn_R_a_m2m3_200", "sn_R_a_m2m3_90p6", "sn_R_ci_m2m3_200",
                       "sn_R_ci_m2m3_90p6"}, "sn_R_a_m2m3_200"),
    ("sn_hold", 13, {"hold_R_ci_4_m2m3_200", "hold_R_ci_12_m2m3_200", "hold_L_ci_12_m2m3_200",
                     "hold_SL_ci_12_m2m3_200"}, "hold_R_ci_12_m2m3_200"),
])
def test_bench_judges_the_written_chains_by_default(monkeypatch, tmp_path, capsys, folder, count, named, missing):
    chains = {path.stem for path in (CASES / folder).glob("*.toml")}
    assert len(chains) == count and named <= chains

    def one_chain_misses(result):
        result.error_pct, result.off_table = (20.25 if result.design.name == missing else 1.0), ""
        return result
    code, out, _ = bench(monkeypatch, tmp_path, capsys, one_chain_misses, designs=[])
    assert code == 0 and f"worst path: {missing}" in out and "path_error_worst_pct = 20.25" in out
    assert "paths_judged = 325" in out


def test_the_chains_where_con_holds_match_their_generator():
    spec = importlib.util.spec_from_file_location("write_chains", CASES / "sn_hold" / "write_chains.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    written = {path.name: path.read_text() for path in (CASES / "sn_hold").glob("*.toml")}
    made = {f"{chain[0]}.toml": generator.chain_text(*chain) for chain in generator.CHAINS}
    assert written == made


def test_bench_fails_on_an_off_table_sample_path(monkeypatch, tmp_path, capsys):
    code, _, err = bench(monkeypatch, tmp_path, capsys, sample_result(1.0, "slew 3000 outside 5..2560"))
    assert code == 1 and "off-table stages in the sample" in err


def test_bench_fails_on_a_sample_path_with_no_result(monkeypatch, tmp_path, capsys):
    def fails(result):
        raise CorrelateError(f"{result.design.name}: no fall crossing measured at s3/Y")
    code, _, err = bench(monkeypatch, tmp_path, capsys, fails)
    assert code == 1 and "path_R_8_m1_200.toml: path_R_8_m1_200: no fall crossing" in err
    assert "no cross-check of path_SL_3_m2m3_18p6" in err


def test_bench_fails_on_other_libraries(monkeypatch, tmp_path, capsys):
    code, _, err = bench(monkeypatch, tmp_path, capsys, sample_result(1.0), digest="fedcba9876543210")
    assert code == 1 and "made with libraries" in err
