import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from oswirepath.cli import main
from oswirepath.paths.designs import (DesignError, draw, design_text, parse_design, read_design, read_wire_plan,
                                sdc_text, unused_outputs, verilog_text, write_wire_plan)
from libraries import flavour_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SAMPLES = sorted((CASES / "designs").glob("*.toml"))
BAD = CASES / "designs_bad"
TIMING_CASES = CASES / "timing"
FLAVOURS = ("R", "L", "SL")


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("libraries")
    return {flavour: flavour_library(flavour, folder) for flavour in FLAVOURS}


def chain(design):
    return [(stage.cell, stage.input, stage.output, stage.side) for stage in design.stages]


# drawing

def test_one_seed_draws_one_design(libraries):
    first = draw("R", 8, libraries["R"], "m2m3", 18.6)
    second = draw("R", 8, libraries["R"], "m2m3", 18.6)
    assert first == second, "seed 8 drew two different designs"


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_design_text_round_trips(libraries, flavour):
    drawn = draw(flavour, 8, libraries[flavour], "m1", 0.162)
    parsed = parse_design(design_text(drawn, "test_designs"), libraries[flavour])
    assert replace(parsed, source=drawn.source) == drawn, f"{drawn.name} reads back as another design"


def test_other_seed_draws_other_chain(libraries):
    seven = draw("R", 7, libraries["R"], "m1", 0.162)
    eight = draw("R", 8, libraries["R"], "m1", 0.162)
    assert chain(seven) != chain(eight), "seeds 7 and 8 drew the same chain"


def test_drawn_stage_count_in_range(libraries):
    counts = {seed: len(draw("R", seed, libraries["R"], "m1", 0.162).stages) for seed in range(40)}
    outside = {seed: count for seed, count in counts.items() if not 4 <= count <= 12}
    assert not outside, f"stage counts outside 4..12: {outside}"


def design_command(libraries, out: Path, stages: int) -> list[str]:
    return ["design", "R", "--seed", "8", "--group", "m1", "--length", "0.162", "--stages", str(stages),
            "--libraries", str(libraries["R"].parent), "--out", str(out)]


@pytest.mark.parametrize("stages", [4, 12])
def test_stage_count_at_limit_is_drawn(libraries, tmp_path, stages):
    main(design_command(libraries, tmp_path, stages))
    written = sorted(tmp_path.glob("*.toml"))
    assert len(written) == 1, f"--stages {stages} wrote {written}"
    assert len(read_design(written[0], libraries["R"]).stages) == stages


@pytest.mark.parametrize("stages", [3, 13])
def test_stage_count_past_limit_fails(libraries, tmp_path, capsys, stages):
    with pytest.raises(SystemExit) as stopped:
        main(design_command(libraries, tmp_path, stages))
    assert stopped.value.code == 1, f"--stages {stages} did not fail"
    assert f"{stages} stages, a design has 4 to 12" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.toml")), f"--stages {stages} still wrote a description"


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_launch_and_receiver_are_inverters(libraries, flavour):
    inverter = f"INVx1_ASAP7_75t_{flavour}"
    for seed in range(10):
        design = draw(flavour, seed, libraries[flavour], "m2m3", 18.6)
        ends = (design.stages[0].cell, design.stages[-1].cell)
        assert ends == (inverter, inverter), f"{design.name}: launch and receiver are {ends}"


# committed samples

def test_samples_cover_every_flavour():
    flavours = {tomllib.loads(path.read_text())["flavour"] for path in SAMPLES}
    assert flavours == set(FLAVOURS), f"samples in tests/cases/designs cover flavours {sorted(flavours)}"


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: path.stem)
def test_sample_ports_constrained(libraries, path):
    library = libraries[tomllib.loads(path.read_text())["flavour"]]
    design = read_design(path, library)
    verilog = verilog_text(design, library)
    sdc = sdc_text(design)

    inputs = re.findall(r"^\s*input (\w+);$", verilog, re.MULTILINE)
    transitions = set(re.findall(r"^set_input_transition 20 \[get_ports (\w+)\]$", sdc, re.MULTILINE))
    cases = dict((port, int(level)) for level, port in
                 re.findall(r"^set_case_analysis (\S+) \[get_ports (\w+)\]$", sdc, re.MULTILINE))
    assert "in" in inputs, f"{path.name}: the Verilog has no input port in"
    missing = [port for port in inputs if port not in transitions]
    assert not missing, f"{path.name}: no set_input_transition 20 on input ports {missing}"

    side_ports = [port for port in inputs if port != "in"]
    uncased = [port for port in side_ports if port not in cases]
    assert not uncased, f"{path.name}: no set_case_analysis on side ports {uncased}"
    for stage in design.stages:
        for pin, level in stage.side:
            port = stage.side_port(pin)
            assert cases.get(port) == level, f"{path.name}: {port} is held at {cases.get(port)}, the stage wants {level}"


# descriptions that must fail

@pytest.mark.parametrize("name, problem", [
    ("nand2_side_low", "output does not change when the pin toggles with B=0"),
    ("garbled", "not TOML"),
    ("wire_group_m4m5", "unknown layer group 'm4m5'"),
    ("wire_count_short", "2 wires for 3 nets between stages"),
    ("receiver_nand2", "the receiver stage is NAND2xp33_ASAP7_75t_R, it must be INVx1_ASAP7_75t_R"),
    ("cell_flavour_L", "NAND2xp33_ASAP7_75t_L is not of flavour R"),
    ("side_level_2", "side B = 2 is neither 0 nor 1"),
])
def test_bad_description_fails(libraries, name, problem):
    with pytest.raises(DesignError, match=re.escape(problem)):
        read_design(BAD / f"{name}.toml", libraries["R"])


def test_missing_description_fails(libraries):
    with pytest.raises(DesignError, match="cannot read"):
        read_design(BAD / "absent.toml", libraries["R"])


# wire plan

def test_wire_plan_round_trips(libraries, tmp_path):
    design = read_design(CASES / "designs" / "path_R_8_m2m3_18p6.toml", libraries["R"])
    plan = write_wire_plan(tmp_path / "plan.csv", design)
    assert read_wire_plan(plan) == design.wire_plan(), f"{plan} reads back to other wires"


def test_wire_plan_garbled_length_fails():
    with pytest.raises(DesignError, match=re.escape("line 3: length '0.1.62' is not a number")):
        read_wire_plan(BAD / "wires_garbled_length.csv")


def test_wire_plan_missing_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        read_wire_plan(tmp_path / "absent.csv")


# spare outputs

def test_spare_output_drives_its_copy():
    library = TIMING_CASES / "fax1_pins.lib"
    design = read_design(TIMING_CASES / "path_R_fax1_con.toml", library)
    verilog = verilog_text(design, library)

    lines = [line.strip() for line in verilog.splitlines() if line.strip().startswith("FAx1_ASAP7_75t_R s2 (")]
    assert len(lines) == 1, f"no single FAx1 instance in:\n{verilog}"
    assert ".CON(n2)" in lines[0], f"CON does not drive n2: {lines[0]}"
    assert ".SN(s2_SN)" in lines[0], f"SN does not drive its copy: {lines[0]}"
    assert "  INVx1_ASAP7_75t_R s2_SN_load (.A(s2_SN), .Y());" in verilog.splitlines(), verilog
    assert "  wire s2_SN;" in verilog.splitlines(), verilog


def test_unconnected_outputs_are_named():
    library = TIMING_CASES / "fax1_pins.lib"
    assert unused_outputs(read_design(TIMING_CASES / "path_R_fax1_con.toml", library), library) == {"s2_SN_load/Y"}


@pytest.mark.parametrize("flavour, seed, stages", [("SL", 3, 12), ("R", 2, None)])
def test_fax1_design_drawn_again_loads_its_spare_output(libraries, flavour, seed, stages):
    # the CI sample's SL chain and one chain of the set hold FAx1; its spare output drives a copy
    # of the used output's wire into an INVx1 of the flavour
    design = draw(flavour, seed, libraries[flavour], "m2m3", 90.6, stages)
    adders = [(index, stage) for index, stage in enumerate(design.stages) if stage.cell.startswith("FAx1_")]
    assert adders, f"{design.name} holds no FAx1"
    assert len(design.spares) == len(adders)
    plan = {wire.net: wire for wire in design.wire_plan()}
    for (index, stage), spare in zip(adders, design.spares):
        other = {"SN": "CON", "CON": "SN"}[stage.output]
        assert (spare.instance, spare.output) == (stage.instance, other)
        used, copy = plan[f"n{index + 1}"], plan[f"{stage.instance}_{other}"]
        assert (copy.group, copy.length_um) == (used.group, used.length_um) == ("m2m3", 90.6)
        assert copy.driver.node == f"{stage.instance}:{other}"
        assert (copy.receiver.instance, copy.receiver.pin, copy.receiver.cell) == \
            (f"{stage.instance}_{other}_load", "A", f"INVx1_ASAP7_75t_{flavour}")
    assert unused_outputs(design, libraries[flavour]) == {f"{spare.receiver}/Y" for spare in design.spares}


def _fax1_text(spare: str) -> str:
    head = (TIMING_CASES / "path_R_fax1_con.toml").read_text()
    head = head[:head.index("[[spare]]")]
    # a plain key goes before the first table, a table at the end
    return spare + head if not spare.startswith("[[") else head + spare


@pytest.mark.parametrize("spare, problem", [
    ("", "spare outputs s2_SN carry no copy of the used output's wire"),
    ('[[spare]]\ninstance = "s2"\noutput = "SN"\nnet = "s2_SN"\nreceiver = "s2_SN_load"\ngroup = "m1"\n'
     'length_um = 0.5\n', "spare s2_SN is m1 0.5 um, the used output's wire is m1 0.162 um"),
    ('[[spare]]\ninstance = "s2"\noutput = "SN"\nnet = "s2_SN"\nreceiver = "s2_SN_load"\ngroup = "m2m3"\n'
     'length_um = 0.162\n', "spare s2_SN is m2m3 0.162 um, the used output's wire is m1 0.162 um"),
    ('[[spare]]\ninstance = "s2"\noutput = "CON"\nnet = "s2_CON"\nreceiver = "s2_CON_load"\ngroup = "m1"\n'
     'length_um = 0.162\n', "spare s2_CON is not an output that its stage leaves unused"),
    ('[[spare]]\ninstance = "s2"\noutput = "SN"\nnet = "n9"\nreceiver = "s2_SN_load"\ngroup = "m1"\n'
     'length_um = 0.162\n', "net 'n9' should be 's2_SN'"),
    ('[[spare]]\ninstance = "s2"\noutput = "SN"\nnet = "s2_SN"\nreceiver = "s2_SN_load"\ngroup = "m1"\n'
     'length_um = 0.162\n' * 2, "a spare output is given twice"),
    ('[[spare]]\ninstance = "s2"\noutput = "SN"\nnet = "s2_SN"\ngroup = "m1"\nlength_um = 0.162\n',
     "receiver missing"),
    ('spare = 3\n', "spare is not a list of tables"),
])
def test_bad_spare_fails(spare, problem):
    with pytest.raises(DesignError, match=re.escape(problem)):
        parse_design(_fax1_text(spare), TIMING_CASES / "fax1_pins.lib")


def test_chain_without_fax1_has_no_unconnected_output(libraries):
    design = read_design(TIMING_CASES / "path_R_aoi22_a1.toml", libraries["R"])
    assert unused_outputs(design, libraries["R"]) == set()


@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "cases" / "designs").glob("*.toml")), ids=lambda path: path.stem)
def test_sample_equals_a_fresh_draw(libraries, path):
    # the seed fixes a chain only for the cells a library holds, so a new cell shows here first
    text = path.read_text()
    words = text.splitlines()[0].split("oswirepath design ", 1)[1].split()
    flavour, options = words[0], dict(zip(words[1::2], words[2::2]))
    drawn = draw(flavour, int(options["--seed"]), libraries[flavour], options["--group"], float(options["--length"]),
                 int(options["--stages"]) if "--stages" in options else None)
    assert design_text(drawn, "x").splitlines()[1:] == text.splitlines()[1:], f"{path.name} differs from its draw"


def test_design_without_its_spare_fails_to_write():
    library = TIMING_CASES / "fax1_pins.lib"
    design = replace(read_design(TIMING_CASES / "path_R_fax1_con.toml", library), spares=())
    with pytest.raises(DesignError, match="s2 FAx1_ASAP7_75t_R has no net on SN"):
        verilog_text(design, library)
