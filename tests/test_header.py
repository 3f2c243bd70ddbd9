import gzip
import re
from dataclasses import replace
from pathlib import Path

import pytest

from oswirepath.cells.header import HeaderError, read_cell, read_header
from oswirepath.cells.kit import FLAVOURS, PATH_CELLS, cell_name, find_kit

CASES = Path(__file__).parent / "cases"
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def good_text() -> str:
    return (CASES / "header_good.lib").read_text()


def assert_asap7_header(facts):
    assert facts.time_unit == "1ps"
    assert facts.capacitive_load_unit == (1.0, "ff")
    assert facts.voltage_unit == "1V"
    assert facts.current_unit == "1mA"
    assert facts.pulling_resistance_unit == "1kohm"
    assert facts.leakage_power_unit == "1pW"
    for edge in ("rise", "fall"):
        assert getattr(facts, f"input_threshold_pct_{edge}") == 50
        assert getattr(facts, f"output_threshold_pct_{edge}") == 50
        assert getattr(facts, f"slew_lower_threshold_pct_{edge}") == 10
        assert getattr(facts, f"slew_upper_threshold_pct_{edge}") == 90
    assert facts.slew_derate_from_library == 1
    assert facts.operating_conditions == "PVT_0P7V_25C"
    assert (facts.process, facts.voltage, facts.temperature) == (1, 0.7, 25)
    assert (facts.nom_process, facts.nom_voltage, facts.nom_temperature) == (1, 0.7, 25)
    assert facts.voltage_map["VDD"] == 0.7
    assert facts.voltage_map["VSS"] == 0


# real kit

def test_kit_header_invbuf_rvt(kit):
    path = kit.liberty("INVx1_ASAP7_75t_R")
    facts = read_header(path)
    assert facts.source == "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    assert_asap7_header(facts)
    assert facts.voltage_map == {"VDD": 0.7, "VSS": 0.0, "GND": 0.0}


def test_kit_invx1_grid(kit):
    facts = read_cell(kit.liberty("INVx1_ASAP7_75t_R"), "INVx1_ASAP7_75t_R")
    assert facts.inputs == ("A",)
    assert facts.outputs == ("Y",)
    assert facts.functions == {"Y": "!A"}
    assert facts.slews == SLEWS
    assert facts.loads == (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


def test_kit_nand2_slvt(kit):
    path = kit.liberty("NAND2xp33_ASAP7_75t_SL")
    assert path.name.startswith("asap7sc7p5t_SIMPLE_SLVT_TT_nldm_")
    facts = read_cell(path, "NAND2xp33_ASAP7_75t_SL")
    assert facts.inputs == ("A", "B")
    assert facts.functions == {"Y": "(!A) + (!B)"}
    assert facts.slews == SLEWS
    assert facts.loads == (0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_every_path_cell(kit, flavour):
    # first and last load per cell
    ends = {"INVx1": (0.72, 46.08), "FAx1": (0.72, 46.08), "BUFx8": (5.76, 368.64)}
    for base in PATH_CELLS:
        cell = cell_name(base, flavour)
        path = kit.liberty(cell)
        assert_asap7_header(read_header(path))
        facts = read_cell(path, cell)
        assert facts.slews == SLEWS
        assert (facts.loads[0], facts.loads[-1]) == ends.get(base, (0.36, 23.04)), cell
        assert set(facts.functions) == set(facts.outputs)
    assert read_cell(kit.liberty(cell_name("FAx1", flavour)), cell_name("FAx1", flavour)).outputs == (
        "CON",
        "SN",
    )


def test_kit_missing_cell(kit):
    with pytest.raises(HeaderError, match=r"asap7sc7p5t_INVBUF_RVT_TT_nldm_220122\.lib\.gz: cell INVx1_ASAP7_75t_SL missing"):
        read_cell(kit.liberty("INVx1_ASAP7_75t_R"), "INVx1_ASAP7_75t_SL")


# written headers

def test_good_header():
    facts = read_header(CASES / "header_good.lib")
    assert facts.source == "header_good.lib"
    assert_asap7_header(facts)


def test_good_header_gzip(tmp_path):
    path = tmp_path / "header_good.lib.gz"
    path.write_bytes(gzip.compress(good_text().encode()))
    plain = read_header(CASES / "header_good.lib")
    assert read_header(path) == replace(plain, source="header_good.lib.gz")


def test_picks_default_operating_conditions_in_either_order(tmp_path):
    # the other group carries unequal values and comes first in the case file
    text = good_text()
    first = text.index("  operating_conditions (PVT_0P63V_100C)")
    second = text.index("  operating_conditions (PVT_0P7V_25C)")
    end = text.index("  default_operating_conditions")
    swapped = text[:first] + text[second:end] + text[first:second] + text[end:]
    for path in (CASES / "header_good.lib", write(tmp_path, "swapped.lib", swapped)):
        facts = read_header(path)
        assert (facts.process, facts.temperature, facts.voltage) == (1, 25, 0.7)
    other = write(tmp_path, "other.lib", text.replace(
        "default_operating_conditions : PVT_0P7V_25C", "default_operating_conditions : PVT_0P63V_100C"))
    facts = read_header(other)
    assert (facts.process, facts.temperature, facts.voltage) == (1.1, 100, 0.63)


@pytest.mark.parametrize(
    "case, message",
    [
        ("header_no_derate.lib", r"^header_no_derate\.lib: slew_derate_from_library missing$"),
        ("header_garbled_threshold.lib", r"^header_garbled_threshold\.lib: input_threshold_pct_rise garbled: 'fifty'$"),
        ("header_missing_conditions.lib", r"^header_missing_conditions\.lib: default_operating_conditions names 'PVT_0P75V_25C'"),
        ("header_bad_unit.lib", r"^header_bad_unit\.lib: time_unit garbled: '1 parsec'$"),
    ],
)
def test_bad_header_cases(case, message):
    with pytest.raises(HeaderError, match=message):
        read_header(CASES / case)


REQUIRED = [
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "default_operating_conditions",
]


@pytest.mark.parametrize("attribute", REQUIRED)
def test_each_missing_attribute_named(tmp_path, attribute):
    text = re.sub(rf"(?m)^  {attribute}\b.*\n", "", good_text())
    assert text != good_text()
    path = write(tmp_path, f"no_{attribute}.lib", text)
    with pytest.raises(HeaderError, match=rf"^no_{attribute}\.lib: {attribute} missing$"):
        read_header(path)


@pytest.mark.parametrize("attribute", ["process", "temperature", "voltage"])
def test_missing_condition_of_default_group(tmp_path, attribute):
    text = good_text()
    start = text.index("  operating_conditions (PVT_0P7V_25C)")
    line = text.index(f"    {attribute} :", start)
    text = text[:line] + text[text.index("\n", line) + 1:]
    path = write(tmp_path, "condition.lib", text)
    with pytest.raises(HeaderError, match=rf"^condition\.lib: operating_conditions \(PVT_0P7V_25C\) {attribute} missing$"):
        read_header(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        # just past each limit
        ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100.5;", "input_threshold_pct_fall 100.5 lies outside 0 to 100"),
        ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : -0.5;", "output_threshold_pct_rise -0.5 lies outside 0 to 100"),
        ("slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;", "slew_derate_from_library 1.01 lies outside"),
        ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;", "slew_derate_from_library 0 lies outside"),
        ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 90;", "slew_lower_threshold_pct_rise 90 is not below"),
        ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 9.5;", "slew_lower_threshold_pct_fall 10 is not below"),
        # garbled values
        ("nom_voltage : 0.7;", "nom_voltage : 0.7V;", "nom_voltage garbled: '0.7V'"),
        ("nom_temperature : 25;", "nom_temperature : nan;", "nom_temperature garbled: 'nan'"),
        ("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 10.0.1;", "slew_lower_threshold_pct_fall garbled"),
        ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,furlong);", "capacitive_load_unit garbled"),
        ("capacitive_load_unit (1,ff);", "capacitive_load_unit (one,ff);", "capacitive_load_unit garbled"),
        ('voltage_unit : "1V";', 'voltage_unit : "1A";', "voltage_unit garbled: '1A'"),
        ('current_unit : "1mA";', 'current_unit : "3mA";', "current_unit garbled: '3mA'"),
        ('pulling_resistance_unit : "1kohm";', "pulling_resistance_unit : fast;", "pulling_resistance_unit garbled: 'fast'"),
        ("voltage_map (VDD, 0.7);", "voltage_map (VDD, high);", "voltage_map garbled"),
        ("voltage_map (VDD, 0.7);", "", "voltage_map for VDD missing"),
        ("voltage_map (VSS, 0);", "voltage_map (VDD, 0);", "voltage_map garbled"),
        ("nom_process : 1;", "nom_process : 1;\n  nom_process : 2;", "nom_process given 2 times"),
        ("    temperature : 25;", "    temperature : warm;", r"operating_conditions \(PVT_0P7V_25C\) temperature garbled: 'warm'"),
        ("  operating_conditions (PVT_0P63V_100C)", "  operating_conditions (PVT_0P7V_25C)", "default_operating_conditions names 'PVT_0P7V_25C', but the header has 2"),
    ],
)
def test_bad_values_named(tmp_path, old, new, message):
    text = good_text()
    assert old in text
    path = write(tmp_path, "bad.lib", text.replace(old, new, 1))
    with pytest.raises(HeaderError, match=r"^bad\.lib: " + message):
        read_header(path)


def test_unparsable_and_unreadable(tmp_path):
    path = write(tmp_path, "broken.lib", good_text().replace("nom_process : 1;", "nom_process 1;"))
    with pytest.raises(HeaderError, match=r"^broken\.lib: header does not parse"):
        read_header(path)
    path = write(tmp_path, "open.lib", good_text().rstrip().rstrip("}"))
    with pytest.raises(HeaderError, match=r"^open\.lib: no closed library group"):
        read_header(path)
    path = tmp_path / "notgzip.lib.gz"
    path.write_text(good_text())
    with pytest.raises(HeaderError, match="notgzip.lib.gz: cannot read"):
        read_header(path)
    with pytest.raises(HeaderError, match="absent.lib: cannot read"):
        read_header(tmp_path / "absent.lib")


# written cells

def test_good_cell():
    facts = read_cell(CASES / "cells.lib", "NAND_GOOD")
    assert facts.name == "NAND_GOOD"
    assert facts.inputs == ("B", "A")
    assert facts.outputs == ("Y",)
    assert facts.functions == {"Y": "(!A) + (!B)"}
    assert facts.slews == (5, 10)
    assert facts.loads == (0.36, 0.72, 1.44)


def test_header_of_file_with_cells():
    assert_asap7_header(read_header(CASES / "cells.lib"))


def test_single_edge_arcs():
    facts = read_cell(CASES / "cells.lib", "ONE_EDGE")
    assert facts.loads == (0.36, 0.72, 1.44)


@pytest.mark.parametrize(
    "cell, message",
    [
        ("ABSENT", "cell ABSENT missing"),
        ("SPLIT_INDEX", r"cell SPLIT_INDEX index differs: cell SPLIT_INDEX pin Y from A cell_fall has \(5.0, 10.0\) x \(0.36, 0.72, 2.88\)"),
        ("SPLIT_SLEW", r"cell SPLIT_SLEW index differs: cell SPLIT_SLEW pin Y from B rise_transition has \(5.0, 20.0\)"),
        ("NO_DIRECTION", "cell NO_DIRECTION pin A direction missing"),
        ("BAD_DIRECTION", "cell BAD_DIRECTION pin A direction 'sideways' is neither input nor output"),
        ("NO_FUNCTION", "cell NO_FUNCTION pin Y function missing"),
        ("MISSING_TABLE", "cell MISSING_TABLE pin Y from A rise_transition missing"),
        ("ONE_EDGE_SHORT", "cell ONE_EDGE_SHORT pin Y from A fall_transition missing"),
        ("GARBLED_INDEX", "cell GARBLED_INDEX pin Y from A cell_rise index_1 garbled"),
        ("FALLING_INDEX", "cell FALLING_INDEX pin Y from A fall_transition index_2 garbled"),
        ("NO_TIMING", "cell NO_TIMING has no timing tables"),
    ],
)
def test_bad_cells_named(cell, message):
    with pytest.raises(HeaderError, match=r"^cells\.lib: " + message):
        read_cell(CASES / "cells.lib", cell)


def test_cell_index_differs_in_other_order(tmp_path):
    # the odd table first, so the reference grid is the odd one
    text = (CASES / "cells.lib").read_text()
    start = text.index("  cell (SPLIT_INDEX)")
    end = text.index("  cell (", start + 1)
    group = text[start:end]
    rise = group.index("        cell_rise (")
    fall = group.index("        cell_fall (")
    fall_end = group.index("        fall_transition (")
    swapped = group[:rise] + group[fall:fall_end] + group[rise:fall] + group[fall_end:]
    path = write(tmp_path, "swapped.lib", text[:start] + swapped + text[end:])
    with pytest.raises(HeaderError, match=r"cell SPLIT_INDEX pin Y from A cell_rise has \(5.0, 10.0\) x \(0.36, 0.72, 1.44\), .* cell_fall has"):
        read_cell(path, "SPLIT_INDEX")


def test_truncated_cell(tmp_path):
    text = (CASES / "cells.lib").read_text()
    path = write(tmp_path, "cut.lib", text[: text.index("  cell (ONE_EDGE)") - 4])
    with pytest.raises(HeaderError, match=r"^cut\.lib: cell NAND_GOOD is not closed$"):
        read_cell(path, "NAND_GOOD")
