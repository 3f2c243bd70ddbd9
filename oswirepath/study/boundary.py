"""Single-stage benches of one driver arc into a wire and the real receiving pin, out to 1 mm, for
the driver and wire boundary."""

from __future__ import annotations

import re
from pathlib import Path

import pandas as pd

from ..cells import stage
from ..cells.arcs import ArcState, arc_states
from ..cells.header import read_cell
from ..cells.kit import FLAVOURS, PATH_CELLS, find_kit, split_cell_name
from ..cells.pincap import WRITTEN_FIGURE
from ..cells.pinstudy import StudyKey, check_pin_run, library_figures, peak_states, read_pin_run, receiver_arc
from ..cells.stage import Drive, Receive, StageCase, StageKey
from ..paths import wires

SHORTEST_UM = 0.162
LONGEST_UM = 1000.0
LENGTH_POINTS = 16

# the driver's input ramp, a point of every slew axis
SLEW_PS = 20.0

EDGES = ("rise", "fall")

# The driving arc of each cell kind: pin, output and side levels. FAx1 drives from CON, whose arcs
# are characterised with SN bare, as SN is on the bench.
DRIVE_ARCS = {
    "INVx1": ("A", "Y", {}),
    "NAND2xp33": ("A", "Y", {"B": 1}),
    "AOI22xp33": ("A1", "Y", {"A2": 1, "B1": 0, "B2": 0}),
    "MAJIxp5": ("A", "Y", {"B": 1, "C": 0}),
    "XOR2xp5": ("A", "Y", {"B": 0}),
    "FAx1": ("A", "CON", {"B": 1, "CI": 0}),
    "BUFx8": ("A", "Y", {}),
}

# make -j starts the slowest keys first: long resistive wires, the larger receiving pin, then the
# heaviest drivers
DRIVER_ORDER = ("FAx1", "BUFx8", "AOI22xp33", "MAJIxp5", "XOR2xp5", "NAND2xp33", "INVx1")
SCENARIO_ORDER = ("rho5", "rho1", "rho2", "rho3", "rho4")

RUN_COLUMNS = ("key", "flavour", "driver", "arc", "receiver", "pin", "output", "when", "load_ff", "group",
               "scenario", "length_um", "driver_edge", "gate_ps", "wire_ps", "driver_slew_ps", "pin_slew_ps")
NUMERIC_RUN_COLUMNS = ("load_ff", "length_um", "gate_ps", "wire_ps", "driver_slew_ps", "pin_slew_ps")

# the bench's fixed sample: R, the two drivers that bound the cells' strength, the smallest pin
SAMPLE_FLAVOUR = "R"
SAMPLE_DRIVERS = ("INVx1", "BUFx8")
SAMPLE_SCENARIOS = ("rho4", "rho5")


class BoundaryError(Exception):
    pass


def bench_lengths(shortest: float = SHORTEST_UM, longest: float = LONGEST_UM,
                  points: int = LENGTH_POINTS) -> tuple[float, ...]:
    """Wire lengths on a log scale, to four digits, ends included."""
    ratio = (longest / shortest) ** (1.0 / (points - 1))
    return tuple(float(f"{shortest * ratio ** k:.4g}") for k in range(points))


LENGTHS_UM = bench_lengths()


# keys

_KEY = re.compile(r"^(R|L|SL)-(\w+)-(\w+)\.(\w+)-(m1|m2m3)-(rho\d)$")


def parse_key(text: str) -> StudyKey:
    match = _KEY.match(text)
    if match is None:
        raise BoundaryError(f"boundary key {text!r} is not FLAVOUR-DRIVER-RECEIVER.PIN-GROUP-SCENARIO")
    key = StudyKey(*match.groups())
    if key.driver not in DRIVE_ARCS:
        raise BoundaryError(f"boundary key {text!r}: {key.driver} is not one of the drivers {', '.join(DRIVE_ARCS)}")
    if key.receiver not in PATH_CELLS:
        raise BoundaryError(f"boundary key {text!r}: {key.receiver} is not a path cell")
    if key.scenario not in wires.SCENARIOS:
        raise BoundaryError(f"boundary key {text!r}: unknown scenario {key.scenario}")
    return key


def written_pins(library: Path) -> dict[tuple[str, str], tuple[float, float]]:
    """The written rise and fall capacitance of every input pin of the committed cells."""
    return {pin: figures[WRITTEN_FIGURE] for pin, figures in library_figures(Path(library)).items()}


def receiving_pins(pins: dict[tuple[str, str], tuple[float, float]], flavour: str) -> tuple[tuple[str, str], ...]:
    """The smallest and the largest input pin of one flavour, by the larger of its two written figures;
    a tie goes to the first name."""
    found = [(max(values), cell, pin) for (cell, pin), values in pins.items() if split_cell_name(cell)[1] == flavour]
    if len(found) < 2:
        raise BoundaryError(f"flavour {flavour}: {len(found)} input pins written, need two or more")
    smallest = min(found, key=lambda entry: (entry[0], entry[1], entry[2]))
    largest = min(found, key=lambda entry: (-entry[0], entry[1], entry[2]))
    return tuple((cell, pin) for _, cell, pin in (smallest, largest))


def library_keys(library: Path) -> list[StudyKey]:
    """Every key of the boundary benches, slowest first."""
    pins = written_pins(library)
    keys = []
    for flavour in FLAVOURS:
        for size, (cell, pin) in enumerate(receiving_pins(pins, flavour)):
            receiver = split_cell_name(cell)[0]
            keys += [(-size, StudyKey(flavour, driver, receiver, pin, group, scenario))
                     for driver in DRIVER_ORDER for group in wires.GROUPS for scenario in SCENARIO_ORDER]
    keys.sort(key=lambda entry: (entry[1].group != "m2m3", SCENARIO_ORDER.index(entry[1].scenario), entry[0],
                                 DRIVER_ORDER.index(entry[1].driver)))
    return [key for _, key in keys]


def sample_keys(library: Path) -> list[StudyKey]:
    """The bench's sample: R flavour, INVx1 and BUFx8 drivers, the smallest pin, both groups, rho4 and rho5."""
    cell, pin = receiving_pins(written_pins(library), SAMPLE_FLAVOUR)[0]
    receiver = split_cell_name(cell)[0]
    return [StudyKey(SAMPLE_FLAVOUR, driver, receiver, pin, group, scenario)
            for driver in SAMPLE_DRIVERS for group in wires.GROUPS for scenario in SAMPLE_SCENARIOS]


def keys_make(library: Path) -> str:
    """Make variables of the keys and the pin run that each key's receiving cell needs."""
    keys = library_keys(library)
    sample = sample_keys(library)
    lines = ["BOUNDARY_KEYS := " + " ".join(key.name for key in keys),
             "BOUNDARY_SAMPLE_PINS := " + " ".join(sorted({f"build/pins/{key.receiver_cell}/pincap.csv"
                                                            for key in sample}))]
    lines += [f"build/boundary/{key.name}/result.csv: build/pins/{key.receiver_cell}/pincap.csv "
              f"lib/cells/{key.receiver_cell}.lib" for key in keys]
    return "\n".join(lines) + "\n"


# the two cells' states

def drive_state(function: str, base: str) -> ArcState:
    """The named driving arc of one cell kind, which must be an arc state of its function."""
    if base not in DRIVE_ARCS:
        raise BoundaryError(f"{base} has no driving arc")
    pin, output, side = DRIVE_ARCS[base]
    for state in arc_states(function, output):
        if state.pin == pin and state.side_levels() == side:
            return state
    raise BoundaryError(f"{base}: {pin}->{output} with {side} is no arc state of {function!r}")


def larger_edge(written: tuple[float, float]) -> str:
    """The edge of the larger written figure, which the library writes as the pin's capacitance; a
    tie goes to the rising edge."""
    rise, fall = written
    return EDGES[0] if rise >= fall else EDGES[1]


def receive_state(key: StudyKey, library: Path, pins: Path, kit) -> tuple[ArcState, float]:
    """The receiving pin in the side state where its written capacitance (the larger edge) was
    measured, with the pin run's load on that output."""
    where = key.name
    figures = library_figures(Path(library)).get((key.receiver_cell, key.pin))
    if figures is None:
        raise BoundaryError(f"{where}: {library} holds no figures of {key.receiver_cell} pin {key.pin}")
    pincaps = read_pin_run(Path(pins) / key.receiver_cell / "pincap.csv")
    check_pin_run(pincaps, key.pin, figures, where)
    row = peak_states(pincaps, key.pin, where)[(WRITTEN_FIGURE, larger_edge(figures[WRITTEN_FIGURE]))]
    facts = read_cell(kit.liberty(key.receiver_cell), key.receiver_cell)
    return receiver_arc(facts, row, where), float(row["load_ff"])


def run_key(key: StudyKey, library: Path, pins: Path, folder: Path, lengths=LENGTHS_UM, kit=None) -> pd.DataFrame:
    """One ngspice process over every length, both driver edges at each."""
    kit = kit or find_kit()
    driver_facts = read_cell(kit.liberty(key.driver_cell), key.driver_cell)
    drive = drive_state(driver_facts.functions[DRIVE_ARCS[key.driver][1]], key.driver)
    state, load = receive_state(key, library, pins, kit)
    receive = Receive.as_pin_run(key.receiver_cell, state, load)
    results = stage.run_key(StageKey(Drive.from_state(key.driver_cell, drive), receive, key.group, key.scenario),
                            [StageCase(SLEW_PS, length) for length in lengths], Path(folder), kit=kit)
    arc = f"{drive.pin}->{drive.output}" + (f" when {drive.when}" if drive.side else "")
    rows = [{"key": key.name, "flavour": key.flavour, "driver": key.driver, "arc": arc, "receiver": key.receiver,
             "pin": key.pin, "output": state.output, "when": state.when, "load_ff": load, "group": key.group,
             "scenario": key.scenario, "length_um": result.case.length_um, "driver_edge": result.driver_edge,
             "gate_ps": result.gate_ps, "wire_ps": result.wire_ps, "driver_slew_ps": result.driver_slew_ps,
             "pin_slew_ps": result.receive_slew_ps} for result in results]
    return pd.DataFrame(rows, columns=list(RUN_COLUMNS))
