from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.characterize import Characterizer, Setup
from oswirepath.cells.header import read_cell, read_header
from oswirepath.cells.netlist import flat_cell

CELL = "XOR2xp5_ASAP7_75t_L"


def test_piped_rounds_in_one_ngspice_process(tmp_path):
    try:
        kit = kitmod.find_kit()
    except kitmod.KitError as error:
        pytest.fail(f"the kit is needed: {error}")
    liberty = kit.liberty(CELL)
    netlist = tmp_path / "cell.sp"
    flat = flat_cell(kit.netlist("L"), CELL)
    netlist.write_text(flat.text(kit.netlist("L").name))
    setup = Setup(cell=CELL, ports=flat.ports, facts=read_cell(liberty, CELL), header=read_header(liberty),
                  slews=(5.0, 20.0), loads=(0.18, 5.76), models=kit.models(), osdi=kit.osdi, netlist=netlist,
                  check=False)
    characterizer = Characterizer(setup, tmp_path / "run")
    measures, _ = characterizer.run()
    assert characterizer.stats.processes == 1
    assert characterizer.stats.rounds >= 2

    # Piped names keep their case against a lowered circuit, so a load or side level that did not
    # take would leave equal delays across loads, or B low in both of its states, where the output
    # edges that the deck waits for in state B would never come.
    rows = measures.set_index(["pin", "when", "slew_ps", "load_ff"])
    for when in ("B", "!B"):
        assert rows.loc[("A", when, 20.0, 5.76), "cell_rise"] > 2 * rows.loc[("A", when, 20.0, 0.18), "cell_rise"]
    assert rows.loc[("A", "B", 20.0, 5.76), "cell_rise"] != rows.loc[("A", "!B", 20.0, 5.76), "cell_rise"]
    assert measures[["cell_rise", "cell_fall", "rise_transition", "fall_transition"]].gt(0).all().all()
