"""The boundary that our own tables and the Elmore delay of the wire predict.

The wire and the receiving pin are reduced to their driving-point pi model. The gate delay is the
driving arc's delay table at the pi model's effective capacitance. For the wire delay the driver
becomes a ramp behind a resistance (the table's slope, with the ramp fitted to its transition), the
ramp drives the pi model, and the receiving pin follows the driver pin through one pole at the
Elmore delay of the wire into the pin."""

from __future__ import annotations

import bisect
import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..cells import stage
from ..cells.arcs import ArcError, ArcState, parse_when
from ..cells.header import read_cell, read_timing_groups
from ..cells.pinstudy import StudyKey
from ..cells.tables import locate
from ..paths import spef, wires
from ..paths.pathsim import RAMP_SHARE
from .boundary import DRIVE_ARCS, EDGES, SLEW_PS, BoundaryError, drive_state, written_pins

# the tables of each driver edge
TABLE_KINDS = ("delay", "transition")
TABLE_NAMES = {"rise": {"delay": "cell_rise", "transition": "rise_transition"},
               "fall": {"delay": "cell_fall", "transition": "fall_transition"}}

# shares of the swing: delay threshold and slew thresholds, as in the libraries' header
MIDDLE = 0.5
SLEW_SHARES = (0.1, 0.9)

# the search for the predicted crossing, in um
SEARCH_FROM_UM = 1e-2
SEARCH_TO_UM = 1e6
SEARCH_PER_DECADE = 10

# effective capacitance: iterations, and the change that ends them in fF
CEFF_ROUNDS = 100
CEFF_SETTLED_FF = 1e-9

# A near capacitance of nothing (metal 1) leaves the driver node without a pole. We keep this share
# of the far capacitance there, whose time constant is far below a femtosecond.
NEAR_FLOOR_SHARE = 1e-4

# iterations of a root search, and doublings of its bracket
ITERATIONS = 100
DOUBLINGS = 200

Table = tuple[tuple[float, ...], tuple[float, ...], tuple[tuple[float, ...], ...]]


# tables

class TableLine:
    """One table at one slew, read as the straight line of the load interval that holds a load; past
    either end the end interval's line goes on."""

    def __init__(self, table: Table, slew: float):
        slews, loads, rows = table
        values = numpy.asarray(rows, dtype=float)
        row, along = locate(tuple(slews), "slew", float(slew))
        self.loads = [float(load) for load in loads]
        self.values = [float(value) for value in (1 - along) * values[row] + along * values[row + 1]]

    def at(self, load: float) -> tuple[float, float, float]:
        """Value, intercept and slope (ps/fF, which is kohm for a delay) at the load."""
        loads, values = self.loads, self.values
        column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
        slope = (values[column + 1] - values[column]) / (loads[column + 1] - loads[column])
        intercept = values[column] - slope * loads[column]
        return intercept + slope * load, intercept, slope


# wire

def wire_pieces(group: str, length_um: float, rc: wires.WireRC,
                scenario: wires.Scenario) -> list[tuple[float, float]]:
    """Resistance (kohm) and capacitance (fF) of each piece from driver to receiver."""
    found = []
    for layer, length in spef.pieces(group, length_um):
        if length == 0.0:
            found.append((rc.via(layer), 0.0))
        else:
            r_per_um, c_per_um = rc.layer(layer)
            found.append((r_per_um * scenario.multiplier(layer) * length, c_per_um * length))
    return found


def elmore_ps(pieces: list[tuple[float, float]], pin_ff: float) -> float:
    """Elmore delay from the driver pin to the receiving pin: each piece's resistance times half its
    own capacitance and all that lies beyond it."""
    beyond = pin_ff + sum(capacitance for _, capacitance in pieces)
    total = 0.0
    for resistance, capacitance in pieces:
        beyond -= capacitance
        total += resistance * (capacitance / 2 + beyond)
    return total


def series(moments: tuple[float, float, float], resistance: float) -> tuple[float, float, float]:
    """The first three admittance moments seen through a series resistance."""
    first, second, third = moments
    return (first, second - resistance * first ** 2,
            third - 2 * resistance * first * second + resistance ** 2 * first ** 3)


def admittance_moments(pieces: list[tuple[float, float]], pin_ff: float,
                       sections: int = stage.SECTIONS) -> tuple[float, float, float]:
    """Moments of the admittance at the driver pin (fF, fF kohm, fF kohm^2), each metal piece taken as
    the bench's ladder of pi sections."""
    moments = (pin_ff, 0.0, 0.0)
    for resistance, capacitance in reversed(pieces):
        if capacitance == 0.0:
            moments = series(moments, resistance)
            continue
        for _ in range(sections):
            moments = (moments[0] + capacitance / (2 * sections), *moments[1:])
            moments = series(moments, resistance / sections)
            moments = (moments[0] + capacitance / (2 * sections), *moments[1:])
    return moments


def pi_model(moments: tuple[float, float, float]) -> tuple[float, float, float]:
    """Near capacitance, resistance and far capacitance of the load that matches the three moments;
    a load that no resistance shields is all near capacitance."""
    first, second, third = moments
    if second >= 0 or third <= 0:
        return first, 0.0, 0.0
    far = second ** 2 / third
    return max(first - far, 0.0), -third ** 2 / second ** 3, far


def effective_ff(near: float, resistance: float, far: float, ramp_ps: float) -> float:
    """The capacitance that draws the charge of the pi model up to the middle of a linear ramp."""
    tau = resistance * far
    half = ramp_ps * MIDDLE
    if tau <= 0 or far <= 0:
        return near + far
    if half <= 0:
        return near
    return near + far * (1 - tau / half * -math.expm1(-half / tau))


# one pole driven by a ramp

def ramp_crossing_ps(tau_ps: float, ramp_ps: float, share: float) -> float:
    """When one pole of time constant tau, driven by a linear ramp from rail to rail in ramp_ps that
    starts at 0, reaches the share of the swing."""
    if tau_ps <= 0:
        return share * ramp_ps
    if ramp_ps <= 0:
        return -tau_ps * math.log1p(-share)
    ratio = ramp_ps / tau_ps
    if 1 + math.expm1(-ratio) / ratio <= share:
        # after the ramp has ended
        return tau_ps * math.log(math.expm1(ratio) / ratio / (1 - share))

    # on the ramp: t - tau (1 - exp(-t/tau)) = share ramp, convex in t, so Newton from the ramp's end
    # comes down on it from above
    time = ramp_ps
    for _ in range(ITERATIONS):
        excess = time + tau_ps * math.expm1(-time / tau_ps) - share * ramp_ps
        step = excess / -math.expm1(-time / tau_ps)
        time -= step
        if abs(step) <= 1e-12 * ramp_ps:
            break
    return time


def ramp_delay_ps(tau_ps: float, ramp_ps: float) -> float:
    """50% delay of the pole from the ramp's own 50% point."""
    return ramp_crossing_ps(tau_ps, ramp_ps, MIDDLE) - MIDDLE * ramp_ps


def ramp_slew_ps(tau_ps: float, ramp_ps: float) -> float:
    low, high = SLEW_SHARES
    return ramp_crossing_ps(tau_ps, ramp_ps, high) - ramp_crossing_ps(tau_ps, ramp_ps, low)


def source_ramp_ps(tau_ps: float, slew_ps: float) -> float:
    """The ramp behind the pole that gives the slew; none where a step already gives it."""
    if slew_ps <= ramp_slew_ps(tau_ps, 0.0):
        return 0.0
    low, high = 0.0, slew_ps / RAMP_SHARE
    high = bracket(lambda ramp: ramp_slew_ps(tau_ps, ramp) >= slew_ps, high, f"a ramp for a {slew_ps:g} ps slew")
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if ramp_slew_ps(tau_ps, middle) < slew_ps:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bracket(reached, start: float, what: str) -> float:
    """A bound at which reached() holds, doubling from start."""
    bound = start
    for _ in range(DOUBLINGS):
        if reached(bound):
            return bound
        bound *= 2
    raise BoundaryError(f"no bound found for {what} after {DOUBLINGS} doublings from {start:g}")


class StageResponse:
    """A ramp source behind the drive resistance into the pi model, and the receiving pin one pole of
    the Elmore delay behind the driver pin: the node voltages as shares of the swing."""

    def __init__(self, drive_kohm: float, ramp_ps: float, near_ff: float, pi_kohm: float, far_ff: float,
                 elmore_ps: float):
        if drive_kohm <= 0:
            raise BoundaryError(f"drive resistance {drive_kohm:g} kohm is not positive")
        self.ramp_ps = ramp_ps
        elmore = max(elmore_ps, 1e-9)
        if pi_kohm > 0 and far_ff > 0:
            near = max(near_ff, NEAR_FLOOR_SHARE * far_ff)
            matrix = numpy.array([[-(1 / drive_kohm + 1 / pi_kohm) / near, 1 / (pi_kohm * near), 0.0],
                                  [1 / (pi_kohm * far_ff), -1 / (pi_kohm * far_ff), 0.0],
                                  [1 / elmore, 0.0, -1 / elmore]])
            source = numpy.array([1 / (drive_kohm * near), 0.0, 0.0])
            self.nodes = {"driver": 0, "pin": 2}
        else:
            near = max(near_ff, 1e-9)
            matrix = numpy.array([[-1 / (drive_kohm * near), 0.0], [1 / elmore, -1 / elmore]])
            source = numpy.array([1 / (drive_kohm * near), 0.0])
            self.nodes = {"driver": 0, "pin": 1}

        # The pin's pole may meet a pole of the network, which leaves no separate modes; a part in
        # ten million of the Elmore delay separates them and moves no crossing that we print.
        rates, modes = numpy.linalg.eig(matrix)
        if numpy.iscomplexobj(rates) or numpy.linalg.cond(modes) > 1e10:
            matrix[-1, :] *= 1 + 1e-7
            rates, modes = numpy.linalg.eig(matrix)
        if numpy.iscomplexobj(rates) or (rates >= 0).any():
            raise BoundaryError(f"the stage response has modes {rates}, not all decaying")
        self.rates = [float(rate) for rate in rates]
        inputs = numpy.linalg.solve(modes, source)
        self.weights = {node: [float(modes[index, k] * inputs[k]) for k in range(len(rates))]
                        for node, index in self.nodes.items()}

    def value(self, node: str, time: float) -> float:
        ramp = self.ramp_ps
        total = 0.0
        for rate, weight in zip(self.rates, self.weights[node]):
            if ramp <= 0:
                mode = math.expm1(rate * time) / rate
            elif time <= ramp:
                mode = (math.expm1(rate * time) - rate * time) / (rate ** 2 * ramp)
            else:
                at_end = (math.expm1(rate * ramp) - rate * ramp) / (rate ** 2 * ramp)
                mode = at_end * math.exp(rate * (time - ramp)) + math.expm1(rate * (time - ramp)) / rate
            total += weight * mode
        return total

    def crossing_ps(self, node: str, share: float = MIDDLE) -> float:
        """The first time the node reaches the share; every node of an RC network rises monotonically."""
        high = max(self.ramp_ps, max(-1 / rate for rate in self.rates))
        high = bracket(lambda time: self.value(node, time) >= share, high, f"the {node} node's {share:g} crossing")
        low = 0.0
        for _ in range(ITERATIONS):
            middle = (low + high) / 2
            if self.value(node, middle) < share:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# the prediction

@dataclass(frozen=True)
class Edge:
    """The prediction of one driver edge at one length."""

    gate_ps: float
    wire_ps: float
    effective_ff: float
    drive_kohm: float
    intercept_ps: float
    source_ramp_ps: float
    elmore_ps: float
    lumped_gate_ps: float


@dataclass(frozen=True)
class Prediction(Edge):
    """The mean of both edges at one length, with the wire and the pin."""

    length_um: float
    wire_kohm: float
    wire_ff: float
    pin_ff: float


# the prediction and the two plainer splits that the results page sets beside it
MODELS = ("ramp", "ceff", "lumped")


class Predictor:
    """Gate and wire delay of one driving arc into one wire and pin, from our own tables at the bench's
    slew, each the mean of the two driver edges."""

    def __init__(self, tables: dict[str, dict[str, Table]], pin_ff: dict[str, float], group: str,
                 rc: wires.WireRC, scenario: wires.Scenario, slew: float = SLEW_PS):
        missing = [edge for edge in EDGES if edge not in pin_ff or set(tables.get(edge, {})) != set(TABLE_KINDS)]
        if missing:
            raise BoundaryError(f"no delay and transition table or pin figure for the {', '.join(missing)} edge")
        self.lines = {edge: {kind: TableLine(table, slew) for kind, table in tables[edge].items()} for edge in EDGES}
        self.pin_ff, self.group, self.rc, self.scenario = pin_ff, group, rc, scenario

    def edge(self, edge: str, pieces: list[tuple[float, float]], wire: bool = True) -> Edge:
        lines = self.lines[edge]
        pin = self.pin_ff[edge]
        near, resistance, far = pi_model(admittance_moments(pieces, pin))

        effective = near + far
        for _ in range(CEFF_ROUNDS):
            ramp = lines["transition"].at(effective)[0] / RAMP_SHARE
            settled = effective_ff(near, resistance, far, ramp)
            if abs(settled - effective) < CEFF_SETTLED_FF:
                effective = settled
                break
            effective = settled
        else:
            raise BoundaryError(f"the effective capacitance of {near + far:g} fF did not settle in "
                                f"{CEFF_ROUNDS} rounds")
        gate, intercept, slope = lines["delay"].at(effective)
        elmore = elmore_ps(pieces, pin)
        lumped = lines["delay"].at(near + far)[0]
        if not wire:
            return Edge(gate, math.nan, effective, slope, intercept, math.nan, elmore, lumped)

        slew = lines["transition"].at(effective)[0]
        source = source_ramp_ps(slope * effective, slew)
        response = StageResponse(slope, source, near, resistance, far, elmore)
        wire_ps = response.crossing_ps("pin") - response.crossing_ps("driver")
        return Edge(gate, wire_ps, effective, slope, intercept, source, elmore, lumped)

    def at(self, length_um: float, wire: bool = True) -> Prediction:
        pieces = wire_pieces(self.group, length_um, self.rc, self.scenario)
        edges = [self.edge(edge, pieces, wire) for edge in EDGES]

        means = {field.name: sum(getattr(found, field.name) for found in edges) / len(edges)
                 for field in dataclasses.fields(Edge)}
        return Prediction(**means, length_um=length_um, wire_kohm=sum(resistance for resistance, _ in pieces),
                          wire_ff=sum(capacitance for _, capacitance in pieces),
                          pin_ff=sum(self.pin_ff[edge] for edge in EDGES) / len(EDGES))

    def gap(self, length_um: float, model: str = MODELS[0]) -> float:
        """Wire minus gate delay of one model: the prediction, the Elmore delay against the table at the
        effective capacitance, or the Elmore delay against the table at the whole load."""
        if model == "ramp":
            found = self.at(length_um)
            return found.wire_ps - found.gate_ps
        found = self.at(length_um, wire=False)
        if model == "ceff":
            return found.elmore_ps - found.gate_ps
        if model == "lumped":
            return found.elmore_ps - found.lumped_gate_ps
        raise BoundaryError(f"unknown model {model!r}, expected one of {', '.join(MODELS)}")

    def boundary(self, model: str = MODELS[0]) -> Prediction:
        """The prediction at the first length where the model's wire delay reaches its gate delay."""
        return self.at(first_crossing(lambda length: self.gap(length, model)))


def first_crossing(gap) -> float:
    """The first length of the search at which gap() turns from negative to 0 or more, refined in log
    length by bisection."""
    decades = math.log10(SEARCH_TO_UM / SEARCH_FROM_UM)
    grid = numpy.logspace(math.log10(SEARCH_FROM_UM), math.log10(SEARCH_TO_UM),
                          int(round(decades * SEARCH_PER_DECADE)) + 1)
    if gap(float(grid[0])) >= 0:
        raise BoundaryError(f"the prediction is wire dominated already at {SEARCH_FROM_UM:g} um")
    for low, high in zip(grid, grid[1:]):
        if gap(float(high)) >= 0:
            low, high = math.log(low), math.log(high)
            for _ in range(60):
                middle = (low + high) / 2
                if gap(math.exp(middle)) < 0:
                    low = middle
                else:
                    high = middle
            return math.exp(high)
    raise BoundaryError(f"the prediction does not cross below {SEARCH_TO_UM:g} um")


def driver_tables(library: Path, cell: str, state: ArcState) -> dict[str, dict[str, Table]]:
    """The delay and transition tables of each edge of the driving arc's timing group in our committed
    cell file."""
    path = Path(library) / f"{cell}.lib"
    others = [name for name, _ in state.side]
    found = []
    for group in read_timing_groups(path, cell):
        if group.output != state.output or group.related != state.pin:
            continue
        if group.when == "default":
            if not state.side:
                found.append(group)
            continue
        try:
            levels = parse_when(group.when, others)
        except ArcError as error:
            raise BoundaryError(f"{path}: {error}") from None
        if levels == state.side_levels():
            found.append(group)
    if len(found) != 1:
        raise BoundaryError(f"{path}: {len(found)} timing groups of {state.pin}->{state.output} "
                            f"when {state.when or 'always'}, need one")
    tables: dict[str, dict[str, Table]] = {}
    for edge, names in TABLE_NAMES.items():
        for kind, name in names.items():
            if name not in found[0].tables:
                raise BoundaryError(f"{path}: {state.pin}->{state.output} when {state.when or 'always'} has no {name}")
            tables.setdefault(edge, {})[kind] = found[0].tables[name]
    return tables


def predictor(key: StudyKey, library: Path, rc: wires.WireRC, kit) -> Predictor:
    facts = read_cell(kit.liberty(key.driver_cell), key.driver_cell)
    state = drive_state(facts.functions[DRIVE_ARCS[key.driver][1]], key.driver)
    written = written_pins(library).get((key.receiver_cell, key.pin))
    if written is None:
        raise BoundaryError(f"{key.name}: {library} holds no written capacitance of {key.receiver_cell} pin {key.pin}")
    return Predictor(driver_tables(library, key.driver_cell, state), dict(zip(EDGES, written)), key.group, rc,
                     wires.scenario(key.scenario))
