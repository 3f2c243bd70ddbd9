import itertools
from pathlib import Path

import pytest

from oswirepath.cells import kit as kitmod
from oswirepath.cells.characterize import Characterizer, Setup
from oswirepath.cells.session import SpiceSession
from oswirepath.cells.arcs import arc_states
from oswirepath.cells.header import read_cell, read_header
from oswirepath.cells.netlist import flat_cell, short_stubs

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


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_fax1_input_state_has_a_dc_operating_point(tmp_path, flavour):
    # FAx1 R with A and B low and CI high fell back to a transient operating point of some 17,000
    # iterations while its 10 micro-ohm stubs were in the netlist.
    cell = f"FAx1_ASAP7_75t_{flavour}"
    kit = kitmod.find_kit()
    liberty = kit.liberty(cell)
    netlist = tmp_path / "cell.sp"
    flat, removed = short_stubs(flat_cell(kit.netlist(flavour), cell))
    assert removed
    netlist.write_text(flat.text(kit.netlist(flavour).name))
    setup = Setup(cell=cell, ports=flat.ports, facts=read_cell(liberty, cell), header=read_header(liberty),
                  slews=(5.0, 20.0), loads=(0.18,), models=kit.models(), osdi=kit.osdi, netlist=netlist,
                  check=False)
    vdd = setup.vdd

    commands = ["set num_threads=1"]
    for levels in itertools.product((0, 1), repeat=3):
        for pin, level in zip(("a", "b", "ci"), levels):
            commands += [f"alterparam lo_{pin}={vdd * level:g}", f"alterparam hi_{pin}={vdd * level:g}"]
        commands += ["reset", "op", "rusage totiter", f'echo "@ op {"".join(map(str, levels))}"']
    session = SpiceSession(Characterizer(setup, tmp_path).circuit(), tmp_path / "run", kit.osdi)
    try:
        output = session.run("\n".join(commands) + "\n", "op")
    finally:
        session.close()

    assert "transient op" not in output.lower()
    iterations = [int(line.split("=")[1]) for line in output.splitlines() if line.startswith("Total iterations")]
    assert len(iterations) == 8
    assert max(iterations) < 1000


def test_slew_is_taken_from_the_edge_not_the_feedthrough_bump(tmp_path):
    # A 5 ps rise on CI with A high and B low couples into FAx1 R's SN, which bumps past 10% of the
    # swing and back before its edge; timed from the first 10% crossing the slew was 36.5 ps
    # against 21.0 ps for the edge, while at 20 ps there is no bump.
    cell = "FAx1_ASAP7_75t_R"
    kit = kitmod.find_kit()
    liberty = kit.liberty(cell)
    facts = read_cell(liberty, cell)
    netlist = tmp_path / "cell.sp"
    flat, _ = short_stubs(flat_cell(kit.netlist("R"), cell))
    netlist.write_text(flat.text(kit.netlist("R").name))
    [state] = [state for state in arc_states(facts.functions["SN"], "SN")
               if state.pin == "CI" and state.when == "(A * !B)"]
    setup = Setup(cell=cell, ports=flat.ports, facts=facts, header=read_header(liberty), slews=(5.0, 20.0),
                  loads=(0.45,), models=kit.models(), osdi=kit.osdi, netlist=netlist, states=[state],
                  check=False)
    measures, _ = Characterizer(setup, tmp_path / "run").run()
    rise = measures.set_index("slew_ps")["rise_transition"]
    assert abs(rise[5.0] - rise[20.0]) < 2.0, f"rise transition {rise[5.0]:.2f} ps at 5 ps, {rise[20.0]:.2f} ps at 20 ps"
