"""Interval-check rounds of the characteriser: predicted worst centres, judged against bilinear
interpolation, and midpoints added where a table misses."""

from __future__ import annotations

import numpy as np
import pandas as pd

from . import interval
from .arcs import ArcState, worst_of
from .liberty import QUANTITIES
from .measure import Point
from .tables import Table, lookup


def check_reserve(states: int) -> int:
    """Most transients one check round can take for a pin pair of this many states.

    Each table set gives at most three centres for each of its four tables, the default arc's set
    adds as many, and every centre is simulated in every state.
    """
    table_sets = states + 1 if states > 1 else 1
    return 12 * table_sets * states


class CheckRounds:
    """The interval check of a characteriser, which holds the grids, the measured points and the
    session that simulates them."""

    def tables(self, state: ArcState) -> dict[str, Table]:
        slews, loads = self.grids[(state.output, state.pin)]
        tables = {}
        for quantity in QUANTITIES:
            values = [[self.done[Point(state, slew, load)][quantity] for load in loads] for slew in slews]
            tables[quantity] = Table(slews, loads, np.array(values))
        return tables

    def siblings(self, pair: tuple[str, str]) -> list[ArcState]:
        return [state for state in self.setup.states if (state.output, state.pin) == pair]

    def default_tables(self, pair: tuple[str, str]) -> dict[str, Table]:
        """The default arc of a pin pair: the largest state value at each grid point."""
        states = [self.tables(state) for state in self.siblings(pair)]
        slews, loads = self.grids[pair]
        return {quantity: Table(slews, loads, worst_of([tables[quantity].values for tables in states]))
                for quantity in QUANTITIES}

    def judge(self, pair, checked, round_number: int) -> list[dict]:
        """Every check point off the grid, against the pin pair's current tables and its default arc."""
        slews, loads = self.grids[pair]
        output, pin = pair
        states = self.siblings(pair)
        subjects = [(state.when, self.tables(state), {key: [row] for key, row in checked[state].items()})
                    for state in states]
        if len(states) > 1:
            # Where the states cross inside an interval the default arc's bilinear value overshoots
            # the largest state, so it is judged at the points where every state was simulated.
            common = set.intersection(*(set(checked[state]) for state in states))
            subjects.append(("default", self.default_tables(pair),
                             {key: [checked[state][key] for state in states] for key in common}))
        records = []
        for when, tables, rows in subjects:
            for (slew, load), measured in sorted(rows.items()):
                if slew in slews and load in loads:
                    continue
                for quantity, table in tables.items():
                    value = lookup(table, slew, load)
                    reference = max(row[quantity] for row in measured)
                    records.append({
                        "output": output, "pin": pin, "when": when, "quantity": quantity,
                        "round": round_number, "slew_ps": slew, "load_ff": load, "table_ps": value,
                        "ngspice_ps": reference, "error_ps": value - reference,
                        "ratio": interval.error_ratio(value, reference),
                    })
        return records

    def interval_check(self) -> None:
        """Simulate predicted worst centres, and add midpoints where a table misses, in at most four rounds."""
        checked: dict[ArcState, dict[tuple[float, float], dict]] = {state: {} for state in self.setup.states}
        pairs = sorted(self.grids)
        last: dict[tuple[str, str], list[dict]] = {}
        for round_number in range(interval.MAX_ROUNDS + 1):

            # centres predicted worst, simulated in every state of the pin pair
            wanted = []
            for pair in pairs:
                states = self.siblings(pair)
                centres = []
                for state in states:
                    for table in self.tables(state).values():
                        centres += [(centre.slew, centre.load) for centre in interval.centres_to_check(table)]
                if len(states) > 1:
                    for table in self.default_tables(pair).values():
                        centres += [(centre.slew, centre.load) for centre in interval.centres_to_check(table)]
                for state in states:
                    for slew, load in centres:
                        point = Point(state, slew, load)
                        if (slew, load) not in checked[state] and point not in wanted:
                            wanted.append(point)
            if wanted:
                for point, row in self.measure(wanted, f"check{round_number}_", charge=False).items():
                    checked[point.state][(point.slew, point.load)] = row
            self.stats.check_rounds += 1

            for pair in pairs:
                last[pair] = self.judge(pair, checked, round_number)
                self.judged += last[pair]
            if round_number == interval.MAX_ROUNDS:
                break

            # midpoints where a centre missed the trigger
            before = dict(self.grids)
            grown = self.refine(last, pairs)
            if not grown:
                break

            # A round takes the pin pairs with the worst misses first, each only if its new points
            # and the reserve of its own check still fit under the cap. A pair left out keeps its
            # grid and its last judgement, and tries again in the next round.
            taken, deferred, new_points, reserve = [], [], [], 0
            for pair in sorted(grown, key=lambda pair: -max(record["ratio"] for record in last[pair])):
                points = [point for state in self.siblings(pair) for point in self.grid_points(state)
                          if point not in self.done]
                need = check_reserve(len(self.siblings(pair)))
                if self.stats.transients + len(new_points) + len(points) + reserve + need <= self.setup.cap:
                    taken.append(pair)
                    new_points += points
                    reserve += need
                else:
                    self.grids[pair] = before[pair]
                    deferred.append(pair)
            if deferred:
                names = ", ".join(f"{pin}->{output}" for output, pin in deferred)
                print(f"{self.setup.cell}: refinement round {round_number} leaves out {names}, whose points and "
                      f"check would pass the cap of {self.setup.cap}", flush=True)
            if not taken:
                break
            self.done.update(self.measure(new_points, f"refine{round_number}_", charge=False))
            pairs = taken + deferred

        final = {id(record) for records in last.values() for record in records}
        for record in self.judged:
            record["final"] = id(record) in final

    def refine(self, last: dict[tuple[str, str], list[dict]], pairs) -> list[tuple[str, str]]:
        grown = []
        for pair in pairs:
            misses = [record for record in last[pair] if record["ratio"] > interval.TRIGGER]
            if not misses:
                continue
            slews, loads = self.grids[pair]
            new_slews, new_loads = set(slews), set(loads)
            blocked = False
            defaults = self.default_tables(pair) if len(self.siblings(pair)) > 1 else {}
            for record in misses:
                if record["when"] == "default":
                    table = defaults[record["quantity"]]
                else:
                    state = next(s for s in self.siblings(pair) if s.when == record["when"])
                    table = self.tables(state)[record["quantity"]]
                slew, load = interval.midpoints(table, record["slew_ps"], record["load_ff"])
                for new, axis in ((slew, new_slews), (load, new_loads)):
                    if new is None or new in axis:
                        continue
                    if len(axis) < interval.MAX_AXIS_POINTS:
                        axis.add(new)
                    else:
                        blocked = True
            if blocked:
                output, pin = pair
                print(f"{self.setup.cell}: {pin}->{output} has an axis at {interval.MAX_AXIS_POINTS} points, "
                      f"so a midpoint was not added", flush=True)
            grid = (tuple(sorted(new_slews)), tuple(sorted(new_loads)))
            if grid != (slews, loads):
                self.grids[pair] = grid
                grown.append(pair)
        return grown

    def interval_frame(self) -> pd.DataFrame:
        columns = ["output", "pin", "when", "quantity", "round", "slew_ps", "load_ff", "table_ps",
                   "ngspice_ps", "error_ps", "ratio", "final"]
        return pd.DataFrame(self.judged, columns=columns)
