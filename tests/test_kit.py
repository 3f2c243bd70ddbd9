import os
import re
from pathlib import Path

import pytest

from oswirepath.cells.kit import (
    FLAVOURS,
    PATH_CELLS,
    Kit,
    KitError,
    cell_area,
    cell_name,
    find_kit,
    split_cell_name,
)

CASES = Path(__file__).parent / "cases"


def real_environ() -> dict[str, str]:
    return {"FLOW_HOME": os.environ["FLOW_HOME"], "PDK_ROOT": os.environ["PDK_ROOT"]}


# finding the kit

def test_real_kit_found():
    kit = find_kit()
    assert kit.name == "asap7"
    assert kit == find_kit("asap7", real_environ())
    assert kit.liberty("INVx1_ASAP7_75t_R").name == "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    assert kit.liberty("AOI22xp33_ASAP7_75t_SL").name == "asap7sc7p5t_AO_SLVT_TT_nldm_211120.lib.gz"
    assert kit.liberty("FAx1_ASAP7_75t_L").name == "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz"
    assert kit.netlist("SL") == kit.pdk_root / "asap7/netlist/asap7sc7p5t_28_SL.sp"
    assert kit.lef("L") == kit.flow_home / "platforms/asap7/lef/asap7sc7p5t_28_L_1x_220121a.lef"
    assert kit.models() == kit.pdk_root / "asap7/models/ngspice/7nm_TT.pm"
    assert kit.osdi == kit.pdk_root / "asap7/models/osdi/bsimcmg.osdi"
    assert kit.setrc == kit.flow_home / "platforms/asap7/setRC.tcl"
    for path in (kit.netlist("R"), kit.lef("SL"), kit.models(), kit.osdi, kit.setrc):
        assert path.is_file()


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit", real_environ())


def test_empty_pdk_root(tmp_path):
    environ = {**real_environ(), "PDK_ROOT": str(tmp_path)}
    missing = tmp_path / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    with pytest.raises(KitError, match="^PDK_ROOT: " + re.escape(str(missing)) + " missing$"):
        find_kit("asap7", environ)


def test_empty_flow_home(tmp_path):
    environ = {**real_environ(), "FLOW_HOME": str(tmp_path)}
    glob = tmp_path / "platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz"
    with pytest.raises(KitError, match="^FLOW_HOME: " + re.escape(str(glob))):
        find_kit("asap7", environ)


def test_missing_single_file(tmp_path):
    # a PDK_ROOT that holds everything but the OSDI model
    for flavour in FLAVOURS:
        netlist = tmp_path / "asap7/netlist" / f"asap7sc7p5t_28_{flavour}.sp"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("")
    models = tmp_path / "asap7/models/ngspice/7nm_TT.pm"
    models.parent.mkdir(parents=True)
    models.write_text("")
    environ = {**real_environ(), "PDK_ROOT": str(tmp_path)}
    osdi = tmp_path / "asap7/models/osdi/bsimcmg.osdi"
    with pytest.raises(KitError, match="^PDK_ROOT: " + re.escape(str(osdi)) + " missing$"):
        find_kit("asap7", environ)


@pytest.mark.parametrize("variable", ["FLOW_HOME", "PDK_ROOT"])
def test_variable_unset_or_empty(variable):
    environ = real_environ()
    del environ[variable]
    with pytest.raises(KitError, match=f"^{variable} is not set$"):
        find_kit("asap7", environ)
    environ[variable] = ""
    with pytest.raises(KitError, match=f"^{variable} is not set$"):
        find_kit("asap7", environ)


def test_liberty_glob_must_match_one_file(tmp_path):
    kit = find_kit()
    # the kit ships two SIMPLE RVT FF files
    with pytest.raises(KitError, match=r"asap7sc7p5t_SIMPLE_RVT_FF_nldm_\*\.lib\.gz must match one file .*found .*211120.*250407"):
        kit.liberty("NAND2xp33_ASAP7_75t_R", "FF")
    empty = Kit("asap7", tmp_path, tmp_path)
    with pytest.raises(KitError, match=r"asap7sc7p5t_AO_LVT_TT_nldm_\*\.lib\.gz must match one file for AOI22xp33_ASAP7_75t_L, found none"):
        empty.liberty("AOI22xp33_ASAP7_75t_L")
    with pytest.raises(KitError, match="unknown corner 'XX'"):
        kit.liberty("INVx1_ASAP7_75t_R", "XX")
    with pytest.raises(KitError, match="unknown corner"):
        kit.models("*")


def test_flavour_checked_by_paths():
    kit = find_kit()
    with pytest.raises(KitError, match="unknown flavour 'SRAM'"):
        kit.netlist("SRAM")
    with pytest.raises(KitError, match="unknown flavour 'SRAM'"):
        kit.lef("SRAM")


# cell names

def test_cell_name_round_trip():
    names = {cell_name(base, flavour) for base in PATH_CELLS for flavour in FLAVOURS}
    assert len(names) == 21
    assert cell_name("XOR2xp5", "SL") == "XOR2xp5_ASAP7_75t_SL"
    assert cell_name("INVx1", "R") == "INVx1_ASAP7_75t_R"
    for base in PATH_CELLS:
        for flavour in FLAVOURS:
            assert split_cell_name(cell_name(base, flavour)) == (base, flavour)


@pytest.mark.parametrize("base, flavour", [("INVx2", "R"), ("INVx1", "SRAM"), ("INVx1", "r"), ("", "R")])
def test_cell_name_rejects(base, flavour):
    with pytest.raises(KitError):
        cell_name(base, flavour)


@pytest.mark.parametrize(
    "cell",
    [
        "INVx1_ASAP7_75t_SRAM",
        "INVx2_ASAP7_75t_R",
        "INVx1",
        "INVx1_ASAP7_75t_R ",
        "INVx1_ASAP7_75t_R\n",
        "INVx1_ASAP7_75t_",
        "_ASAP7_75t_R",
        "INVx1_ASAP7_6t_R",
        "",
    ],
)
def test_split_cell_name_rejects(cell):
    with pytest.raises(KitError, match="is not a path cell name"):
        split_cell_name(cell)


# cell area

def test_cell_area_written_lef():
    lef = CASES / "cells.lef"
    assert cell_area(lef, "INVx1_ASAP7_75t_R") == pytest.approx(0.04374, abs=1e-12)
    assert cell_area(lef, "INVx1_ASAP7_75t_R2") == pytest.approx(0.05832, abs=1e-12)


@pytest.mark.parametrize(
    "cell, message",
    [
        ("ABSENT", "MACRO ABSENT missing"),
        ("INVx1_ASAP7", "MACRO INVx1_ASAP7 missing"),
        ("NOSIZE", "MACRO NOSIZE SIZE missing"),
        ("GARBLED", "MACRO GARBLED SIZE garbled: 'SIZE 0.162 BY'"),
        ("WORDSIZE", "MACRO WORDSIZE SIZE garbled"),
        ("ZEROSIZE", "MACRO ZEROSIZE SIZE garbled"),
        ("TWOSIZES", "MACRO TWOSIZES has 2 SIZE statements"),
        ("UNCLOSED", "MACRO UNCLOSED has no END UNCLOSED"),
    ],
)
def test_cell_area_bad_macros(cell, message):
    lef = CASES / "cells.lef"
    with pytest.raises(KitError, match="^" + re.escape(f"{lef}: {message}")):
        cell_area(lef, cell)


def test_cell_area_missing_file(tmp_path):
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "absent.lef")) + ": cannot read"):
        cell_area(tmp_path / "absent.lef", "INVx1_ASAP7_75t_R")


def test_cell_area_real_lef():
    kit = find_kit()
    assert cell_area(kit.lef("R"), "INVx1_ASAP7_75t_R") == pytest.approx(0.162 * 0.27, abs=1e-12)
    assert cell_area(kit.lef("R"), "INVx1_ASAP7_75t_R") == 0.04374
