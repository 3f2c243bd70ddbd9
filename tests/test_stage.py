import json
import math
import re

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells import stage
from oswirepath.cells.arcs import arc_states
from oswirepath.cells.stage import Drive, Receive, StageBench, StageCase, StageError, StageKey
from oswirepath.paths import spef, wires

INVX1 = "INVx1_ASAP7_75t_R"
NAND2 = "NAND2xp33_ASAP7_75t_R"
LENGTHS_UM = (0.162, 18.6, 200.0)


def kit():
    try:
        return kitmod.find_kit()
    except kitmod.KitError as error:
        pytest.fail(f"the kit is needed: {error}")


def inverter_into_nand(group: str, scenario: str) -> StageKey:
    return StageKey(Drive(INVX1, "A", "Y"), Receive(NAND2, "B", "Y", {"A": 1}, 0.5), group, scenario)


# ladder against the SPEF writer

def spef_totals(group, length, rc, scenario):
    wire = spef.Wire("w", spef.PinRef("d", "Y", INVX1), spef.PinRef("r", "B", NAND2), group, length)
    network = spef.network(wire, rc, scenario)
    return sum(ohms for _, _, ohms in network.resistors), network.total_capacitance * 1e-15


@pytest.mark.parametrize("scenario", ["rho4", "rho5"])
@pytest.mark.parametrize("length", LENGTHS_UM)
@pytest.mark.parametrize("group", ["m1", "m2m3"])
def test_ladder_totals_match_spef(group, length, scenario):
    rc = wires.read_rc(kit().setrc)
    elements = stage.ladder(group, rc)
    values = stage.element_values(elements, stage.section_values(group, length, rc, wires.scenario(scenario)))
    resistance, capacitance = stage.totals(elements, values)
    expected = spef_totals(group, length, rc, wires.scenario(scenario))
    assert resistance == pytest.approx(expected[0], rel=1e-9)
    assert capacitance == pytest.approx(expected[1], rel=1e-9)
    metal = [e for e in elements if e.name.startswith("r") and e.value.startswith("'rsec_")]
    assert len(metal) == stage.SECTIONS * (1 if group == "m1" else 2)


@pytest.mark.ngspice
@pytest.mark.parametrize("scenario", ["rho4", "rho5"])
@pytest.mark.parametrize("group", ["m1", "m2m3"])
def test_ladder_as_ngspice_holds_it(tmp_path, group, scenario):
    bench = StageBench(inverter_into_nand(group, scenario), tmp_path, kit())
    try:
        for length in LENGTHS_UM:
            for cap in (None, 0.6):
                case = StageCase(20.0, length, cap)
                read = bench.read_back(case)
                stage.check_values(read, bench.intended(case), case.label)
                wire = {name: value for name, value in read.items() if name != "cend"}
                resistance, capacitance = stage.totals(bench.wire, wire)
                expected = spef_totals(group, length, bench.rc, bench.scenario)
                assert resistance == pytest.approx(expected[0], rel=1e-5)
                assert capacitance == pytest.approx(expected[1], rel=1e-5)
                if cap is not None:
                    assert read["cend"] == pytest.approx(0.6e-15, rel=1e-6)
    finally:
        bench.close()


# At 200 um the SPEF writer also cuts each metal piece into 20 sections, so the two ladders are the
# same circuit and any difference is in how the bench writes it.
@pytest.mark.ngspice
@pytest.mark.parametrize("length", [0.162, 200.0])
@pytest.mark.parametrize("group", ["m1", "m2m3"])
def test_wire_delay_matches_spef_ladder(tmp_path, group, length):
    key = inverter_into_nand(group, "rho5")
    case = StageCase(20.0, length)
    results = {}
    for name, spef_um in (("bench", None), ("spef", length)):
        bench = StageBench(key, tmp_path / name, kit(), spef_um=spef_um)
        try:
            results[name] = bench.measure([case])
        finally:
            bench.close()
    for ours, theirs in zip(results["bench"], results["spef"], strict=True):
        for figure in stage.FIGURES:
            assert abs(getattr(ours, figure) - getattr(theirs, figure)) < 0.1, figure


# hand check: an ideal ramp through one resistor into a capacitor

def ramp_response(t: float, ramp: float, tau: float) -> float:
    """Share of the swing at time t after a 0 to 100% ramp of the given length starts."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return (ramp - tau * math.exp(-t / tau) * (math.exp(ramp / tau) - 1)) / ramp


def crossing(share: float, ramp: float, tau: float) -> float:
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < share else (low, middle)
    return (low + high) / 2


@pytest.mark.ngspice
def test_ideal_ramp_into_capacitor_by_hand(tmp_path):
    the_kit = kit()
    rc = wires.read_rc(the_kit.setrc)

    # 0.0704175 kohm/um x 200 um x 13.9 / 3.41 = 57.41 kohm
    r_per_um, c_per_um = rc.layer("M1")
    ohms = r_per_um * 1000 * 200 * wires.scenario("rho5").multiplier("M1")
    assert ohms == pytest.approx(57.4e3, rel=1e-3)

    # The flow gives M1 1e-10 fF/um, so the ladder holds 2e-8 fF in all and is one resistor into 0.44 fF.
    assert c_per_um * 200 == pytest.approx(2e-8)
    tau_ps = ohms * 0.44e-15 * 1e12

    key = StageKey(None, Receive(INVX1, "A", "Y", {}, 0.5), "m1", "rho5")
    cases = [StageCase(10.0, 200.0, 0.44), StageCase(160.0, 200.0, 0.44)]
    bench = StageBench(key, tmp_path, the_kit)
    try:
        for case in cases:
            stage.check_values(bench.read_back(case), bench.intended(case), case.label)
        results = bench.measure(cases)
    finally:
        bench.close()

    assert len(results) == 4
    for result in results:
        ramp = result.case.slew_ps / 0.8
        delay = crossing(0.5, ramp, tau_ps) - ramp / 2
        slew = crossing(0.9, ramp, tau_ps) - crossing(0.1, ramp, tau_ps)
        assert result.wire_ps == pytest.approx(delay, rel=0.01), result
        assert result.receive_slew_ps == pytest.approx(slew, rel=0.01), result
        assert (result.input_edge, result.driver_edge) in (("rise", "rise"), ("fall", "fall"))


@pytest.mark.ngspice
def test_capacitor_written_too_small_in_the_deck_fails(tmp_path, monkeypatch):
    written = StageBench.circuit
    monkeypatch.setattr(StageBench, "circuit",
                        lambda self, end: written(self, end).replace("cend rcv 0 'cap'", "cend rcv 0 'cap/1.3'"))
    key = StageKey(None, Receive(INVX1, "A", "Y", {}, 0.5), "m1", "rho5")
    case = StageCase(10.0, 200.0, 0.44)
    bench = StageBench(key, tmp_path / "readback", kit())
    try:
        with pytest.raises(StageError, match="cend 3.38462e-16 for 4.4e-16"):
            stage.check_values(bench.read_back(case), bench.intended(case), case.label)
    finally:
        bench.close()
    with pytest.raises(StageError, match="ngspice holds ce 3.38462e-16, the deck means 4.4e-16"):
        stage.run_key(key, [case], tmp_path / "run", kit())


def test_capacitor_written_too_small_fails():
    intended = {"cm1_0": 1e-24, "cm1_1": 2e-24, "cend": 0.44e-15}
    stage.check_values(dict(intended), intended, "hand check")
    with pytest.raises(StageError, match="cend"):
        stage.check_values({**intended, "cend": 0.44e-15 / 1.3}, intended, "hand check")


def test_readback_just_past_tolerance_fails():
    intended = {"rm1_1": 2870.4}
    inside = 2870.4 * (1 + 0.9 * stage.READBACK_TOLERANCE)
    outside = 2870.4 * (1 + 1.1 * stage.READBACK_TOLERANCE)
    stage.check_values({"rm1_1": inside}, intended, "case")
    with pytest.raises(StageError, match="rm1_1"):
        stage.check_values({"rm1_1": outside}, intended, "case")
    with pytest.raises(StageError, match="no value for rm1_1"):
        stage.check_values({}, intended, "case")


def test_printed_values_parse_and_fail_when_missing_or_garbled():
    text = "@cend[capacitance] = 4.400000e-16\n@rm1_1[resistance] = 2.870400e+03\n"
    assert stage.parse_printed(text, ["cend", "rm1_1"], "key") == {"cend": 4.4e-16, "rm1_1": 2870.4}
    with pytest.raises(StageError, match="key: ngspice printed no value for rm1_2"):
        stage.parse_printed(text, ["rm1_2"], "key")
    with pytest.raises(StageError, match="key: garbled"):
        stage.parse_printed("@cend[capacitance] = 4.4e-16x\n", ["cend"], "key")


# reading the result lines

LABEL = "INVx1 A->Y into NAND2xp33 B->Y over m2m3 at rho4"
VDD = 0.7


def run(cap: float | None = None) -> stage.Run:
    edges = [{"input": "rise", "drv": "fall", "out": "rise", "rail": VDD, "pin_rail": 0.0},
             {"input": "fall", "drv": "rise", "out": "fall", "rail": 0.0, "pin_rail": VDD}]
    return stage.Run(id=0, case=StageCase(20.0, 18.6, cap), label=LABEL, params={}, method="trap", step_ps=1.0,
                     hold_ps=500.0, tran_stop_ps=1100.0, out="r_y", edges=edges, resistance=431.0,
                     capacitance=6.3e-15, cap=None if cap is None else cap * 1e-15)


def line(**changes) -> str:
    values = {"g1": "1.9E-11", "ds1": "2.7E-11", "w1": "1.5E-12", "rs1": "2.8E-11", "t1": "4.0E-11",
              "s1": "0.699", "p1": "0.0001", "g2": "2.1E-11", "ds2": "3.5E-11", "w2": "1.5E-12", "rs2": "3.6E-11",
              "t2": "4.1E-11", "s2": "0.001", "p2": "0.6999", "wr": "431", "wc": "6.3E-15"}
    values.update(changes)
    return "@ 0 " + " ".join(f"{name} {value}" for name, value in values.items() if value is not None) + "\n"


def test_result_line_reads():
    [results] = stage.read_round(line(), [run()], VDD, LABEL, final=True)
    first, second = results
    edges = (first.input_edge, first.driver_edge, first.receive_edge, first.output_edge)
    assert edges == ("rise", "fall", "fall", "rise")
    assert (second.input_edge, second.output_edge) == ("fall", "fall")
    assert first.gate_ps == pytest.approx(19.0)
    assert second.receive_slew_ps == pytest.approx(36.0)


def test_missing_measurement_runs_again_then_fails_with_key_and_case():
    text = line(w2="")
    [reason] = stage.read_round(text, [run()], VDD, LABEL, final=False)
    assert "w2" in reason
    where = re.escape(f"{LABEL}, slew 20 ps, 18.6 um, real pin: measurement w2 missing")
    with pytest.raises(StageError, match=where):
        stage.read_round(text, [run()], VDD, LABEL, final=True)


@pytest.mark.parametrize("text", [
    line(g1="1.9E-1l"),
    line(s2="nan"),
    "@ zero g1 1.9E-11\n",
    line().replace("ds1 ", "dsx "),
    line().replace("@ 0 ", "@ 0 1.0 "),
], ids=["letter in a number", "not a number", "no run id", "unknown name", "value before any name"])
def test_garbled_line_fails_with_key(text):
    with pytest.raises(StageError, match=re.escape(LABEL)):
        stage.read_round(text, [run()], VDD, LABEL, final=False)


def test_line_lacking_a_name_fails_at_once():
    with pytest.raises(StageError, match="lacks t1"):
        stage.read_round(line(t1=None), [run()], VDD, LABEL, final=False)


def test_missing_result_line_fails():
    where = re.escape(f"{LABEL}, slew 20 ps, 18.6 um, real pin: no result line")
    with pytest.raises(StageError, match=where):
        stage.read_round("@ end real0\n", [run()], VDD, LABEL, final=False)


def test_result_line_twice_fails():
    with pytest.raises(StageError, match="twice"):
        stage.read_round(line() + line(), [run()], VDD, LABEL, final=False)


@pytest.mark.parametrize("name,inside,outside", [
    ("s1", f"{VDD * (1 - 0.019):.6g}", f"{VDD * (1 - 0.021):.6g}"),
    ("s2", f"{VDD * 0.019:.6g}", f"{VDD * 0.021:.6g}"),
    ("p1", f"{VDD * 0.0024:.6g}", f"{VDD * 0.0026:.6g}"),
    ("p2", f"{VDD * (1 - 0.0024):.6g}", f"{VDD * (1 - 0.0026):.6g}"),
])
def test_settle_just_past_limit_runs_again(name, inside, outside):
    stage.read_round(line(**{name: inside}), [run()], VDD, LABEL, final=True)
    [reason] = stage.read_round(line(**{name: outside}), [run()], VDD, LABEL, final=False)
    assert "not within" in reason
    with pytest.raises(StageError, match="not within"):
        stage.read_round(line(**{name: outside}), [run()], VDD, LABEL, final=True)


def test_readback_in_result_line_just_past_tolerance_fails():
    inside = 431.0 * (1 + 0.9 * stage.READBACK_TOLERANCE)
    outside = 431.0 * (1 + 1.1 * stage.READBACK_TOLERANCE)
    stage.read_round(line(wr=f"{inside:.9g}"), [run()], VDD, LABEL, final=True)
    with pytest.raises(StageError, match="ngspice holds wr"):
        stage.read_round(line(wr=f"{outside:.9g}"), [run()], VDD, LABEL, final=False)


def test_capacitor_case_needs_its_capacitor_read_back():
    with pytest.raises(StageError, match="lacks ce"):
        stage.read_round(line(), [run(0.6)], VDD, LABEL, final=False)
    with pytest.raises(StageError, match="ngspice holds ce"):
        stage.read_round(line(ce=f"{0.6e-15 / 1.3:.6g}"), [run(0.6)], VDD, LABEL, final=False)
    stage.read_round(line(ce="6E-16"), [run(0.6)], VDD, LABEL, final=True)


# keys and cases

@pytest.mark.parametrize("arguments", [(0.0, 18.6), (-5.0, 18.6), (20.0, 0.0), (20.0, math.nan), (20.0, 18.6, 0.0),
                                       (20.0, 18.6, -0.5), (20.0, math.inf), ("20", 18.6)])
def test_bad_case_fails(arguments):
    with pytest.raises(StageError):
        StageCase(*arguments)


def test_bad_key_fails():
    with pytest.raises(StageError, match="layer group"):
        inverter_into_nand("m4", "rho4")
    with pytest.raises(StageError, match="scenario"):
        inverter_into_nand("m1", "rho9")
    with pytest.raises(StageError, match="level"):
        Receive(NAND2, "B", "Y", {"A": 0.7}, 0.5)
    with pytest.raises(StageError, match="load"):
        Receive(NAND2, "B", "Y", {"A": 1}, -0.1)


def test_cases_given_twice_fail(tmp_path):
    case = StageCase(20.0, 18.6)
    with pytest.raises(StageError, match="twice"):
        stage.run_key(inverter_into_nand("m2m3", "rho4"), [case, case], tmp_path)


def test_side_state_that_holds_the_output_fails(tmp_path):
    key = StageKey(Drive(INVX1, "A", "Y"), Receive(NAND2, "B", "Y", {"A": 0}, 0.5), "m1", "rho4")
    with pytest.raises(StageError, match="does not change"):
        StageBench(key, tmp_path, kit())


def test_keys_from_arc_states():
    [state] = [state for state in arc_states("(!A) + (!B)", "Y") if state.pin == "B"]
    receive = Receive.from_state(NAND2, state, 0.5)
    assert receive == Receive(NAND2, "B", "Y", {"A": 1}, 0.5)
    assert receive.label == f"{NAND2} B->Y when A load 0.5 fF"
    assert Drive.from_state(INVX1, arc_states("!A", "Y")[0]).label == f"{INVX1} A->Y"


def fake_ngspice_on_path(monkeypatch, folder, script: str | None):
    folder.mkdir()
    if script is not None:
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.parametrize("script,message", [(None, "not on PATH"), ("exit 3\n", "stopped during real0")],
                         ids=["missing", "stops"])
def test_ngspice_missing_or_stopping_fails_with_key(tmp_path, monkeypatch, script, message):
    key = inverter_into_nand("m2m3", "rho4")
    the_kit = kit()
    fake_ngspice_on_path(monkeypatch, tmp_path / "bin", script)
    with pytest.raises(StageError, match=re.escape(key.label) + f": .*{message}"):
        stage.run_key(key, [StageCase(20.0, 18.6)], tmp_path / "run", the_kit)


# one real key

@pytest.mark.ngspice
def test_inverter_into_nand_over_m2m3(tmp_path, capsys):
    key = inverter_into_nand("m2m3", "rho4")
    cases = [StageCase(20.0, 18.6), StageCase(20.0, 18.6, 0.6)]
    results = stage.run_key(key, cases, tmp_path, kit())

    assert [result.case for result in results] == [cases[0], cases[0], cases[1], cases[1]]
    for result in results:
        assert all(getattr(result, figure) > 0 for figure in stage.FIGURES), result
        # INVx1 inverts, and NAND2xp33 with A high inverts B
        expected = {"rise": ("fall", "fall", "rise"), "fall": ("rise", "rise", "fall")}[result.input_edge]
        assert (result.driver_edge, result.receive_edge, result.output_edge) == expected
    real, capacitor = results[0], results[2]
    assert real.gate_ps == pytest.approx(capacitor.gate_ps, rel=0.2)

    stats = json.loads((tmp_path / "stats.json").read_text())
    assert stats["transients"] == 2 and stats["cpu_seconds"] > 0
    assert "CPU s per transient" in capsys.readouterr().out


@pytest.mark.ngspice
def test_window_too_short_fails_after_three_doublings(tmp_path, monkeypatch):
    monkeypatch.setattr(StageBench, "hold_ps", lambda self, case, scale=1.0: 2.0)
    key = inverter_into_nand("m2m3", "rho4")
    where = re.escape(f"{key.label}, slew 20 ps, 18.6 um, real pin: ")
    with pytest.raises(StageError, match=where + ".*after doubling"):
        stage.run_key(key, [StageCase(20.0, 18.6)], tmp_path, kit())


@pytest.mark.ngspice
def test_short_window_doubles_until_settled(tmp_path, monkeypatch):
    monkeypatch.setattr(StageBench, "hold_ps", lambda self, case, scale=1.0: 40.0)
    key = inverter_into_nand("m2m3", "rho4")
    results = stage.run_key(key, [StageCase(20.0, 18.6)], tmp_path, kit())
    assert results[0].hold_ps > 40.0
    assert json.loads((tmp_path / "stats.json").read_text())["transients"] > 1
