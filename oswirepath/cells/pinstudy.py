"""Pin capacitance study: the real receiving pin against a capacitor of each pin figure, on the stage bench."""

from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .arcs import ArcError, ArcState, arc_states, parse_when
from .header import read_cell
from .kit import FLAVOURS, PATH_CELLS, cell_name, find_kit, split_cell_name
from . import report, stage
from .liberty import FIGURE_COMMENT
from .measure import EDGES, FIGURES
from .stage import Drive, Receive, StageCase, StageKey

DRIVERS = ("INVx1", "NAND2xp33", "BUFx8", "AOI22xp33")
SLEWS_PS = (10.0, 40.0, 160.0)
LENGTHS_UM = {"m1": (0.162, 18.6, 200.0), "m2m3": (18.6, 200.0)}
SCENARIOS = ("rho4", "rho5")

FIGURE_COLUMNS = ("gate_ps", "wire_ps", "pin_slew_ps", "output_ps")
# Errors of a capacitor against the real pin, by place. The stage to the receiving pin is given in
# ps, because its delay is near zero or even negative for a fast driver on a slow ramp over a short
# wire (its output crosses 50% before its input does).
ERRORS = {"output": "receiving output (%)", "output_ps": "receiving output (ps)", "stage_ps": "receiving pin (ps)",
          "pin_slew": "pin slew (%)"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class StudyKey:
    flavour: str
    driver: str
    receiver: str
    pin: str
    group: str
    scenario: str

    @property
    def name(self) -> str:
        return f"{self.flavour}-{self.driver}-{self.receiver}.{self.pin}-{self.group}-{self.scenario}"

    @property
    def driver_cell(self) -> str:
        return cell_name(self.driver, self.flavour)

    @property
    def receiver_cell(self) -> str:
        return cell_name(self.receiver, self.flavour)


_KEY = re.compile(r"^(R|L|SL)-(\w+)-(\w+)\.(\w+)-(m1|m2m3)-(rho\d)$")


def parse_key(text: str) -> StudyKey:
    match = _KEY.match(text)
    if match is None:
        raise StudyError(f"study key {text!r} is not FLAVOUR-DRIVER-RECEIVER.PIN-GROUP-SCENARIO")
    key = StudyKey(*match.groups())
    if key.driver not in DRIVERS:
        raise StudyError(f"study key {text!r}: {key.driver} is not one of the drivers {', '.join(DRIVERS)}")
    if key.receiver not in PATH_CELLS:
        raise StudyError(f"study key {text!r}: {key.receiver} is not a path cell")
    if key.scenario not in SCENARIOS:
        raise StudyError(f"study key {text!r}: scenario {key.scenario} is not studied")
    return key


def study_keys(pins: dict[str, tuple[str, ...]]) -> list[StudyKey]:
    """Every key of the study, given the input pins of each cell kind."""
    return [StudyKey(flavour, driver, receiver, pin, group, scenario)
            for flavour in FLAVOURS for driver in DRIVERS for receiver in PATH_CELLS
            for pin in pins[receiver] for group in LENGTHS_UM for scenario in SCENARIOS]


# receivers in falling order of transistor count, so that make -j starts the longest keys first
RECEIVER_ORDER = ("FAx1", "AOI22xp33", "MAJIxp5", "XOR2xp5", "BUFx8", "NAND2xp33", "INVx1")


def library_keys(library: Path) -> list[StudyKey]:
    """The study's keys for the input pins of the library's cells, which every flavour must share,
    longest first."""
    pins: dict[str, dict[str, set]] = {}
    for cell, pin in library_figures(library):
        base, flavour = split_cell_name(cell)
        pins.setdefault(base, {}).setdefault(flavour, set()).add(pin)
    found = {}
    for base, flavours in pins.items():
        sets = {frozenset(value) for value in flavours.values()}
        if len(flavours) != len(FLAVOURS) or len(sets) != 1:
            raise StudyError(f"{base}: input pins differ between flavours or a flavour is missing")
        found[base] = tuple(sorted(next(iter(sets))))
    missing = [base for base in PATH_CELLS if base not in found]
    if missing:
        raise StudyError(f"{library}: no cell files of {', '.join(missing)}")
    keys = study_keys(found)
    keys.sort(key=lambda key: (key.group != "m2m3", key.scenario != "rho5", RECEIVER_ORDER.index(key.receiver)))
    return keys


# pin figures written in the library

_FIGURE_LINE = re.compile(r"^\s*/\* " + re.escape(FIGURE_COMMENT) + r" (.*) \*/\s*$")


def library_figures(folder: Path) -> dict[tuple[str, str], dict[str, tuple[float, float]]]:
    """The three figures of every input pin, rise and fall, from the comment the writer puts in each pin group."""
    found = {}
    files = sorted(Path(folder).glob("*.lib"))
    if not files:
        raise StudyError(f"{folder}: no cell files")
    for path in files:
        cell, pin = path.stem, None
        inputs, commented = set(), set()
        for number, line in enumerate(path.read_text().splitlines(), 1):
            opening = re.match(r"^    pin \((\w+)\) \{$", line)
            if opening:
                pin = opening.group(1)
                continue
            if pin is not None and line.strip() == "direction : input;":
                inputs.add(pin)
            match = _FIGURE_LINE.match(line)
            if match is None:
                continue
            where = f"{path} line {number}"
            if pin is None:
                raise StudyError(f"{where}: pin figures outside a pin group")
            figures = {}
            for part in match.group(1).split(", "):
                words = part.split()
                if len(words) != 3 or words[0] not in FIGURES or words[0] in figures:
                    raise StudyError(f"{where}: unparsed pin figure {part!r}")
                try:
                    values = (float(words[1]), float(words[2]))
                except ValueError:
                    raise StudyError(f"{where}: garbled pin figure {part!r}") from None
                if not all(math.isfinite(value) and value > 0 for value in values):
                    raise StudyError(f"{where}: pin figure {part!r} is not positive")
                figures[words[0]] = values
            if set(figures) != set(FIGURES):
                raise StudyError(f"{where}: pin {pin} lacks figures {sorted(set(FIGURES) - set(figures))}")
            found[(cell, pin)] = figures
            commented.add(pin)
        lacking = sorted(inputs - commented)
        if lacking:
            raise StudyError(f"{path}: input pins {', '.join(lacking)} carry no pin run figures")
    return found


def figures_digest(figures: dict[tuple[str, str], dict[str, tuple[float, float]]]) -> str:
    """A short digest of every pin figure, as written to six digits."""
    lines = [f"{cell} {pin} {figure} {values[0]:.6g} {values[1]:.6g}"
             for (cell, pin), entry in sorted(figures.items()) for figure, values in sorted(entry.items())]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


# the receiving pin's state

def peak_states(pincaps: pd.DataFrame, pin: str, where: str) -> dict[tuple[str, str], dict]:
    """For each figure and edge, the pin run row of the side state where it is largest, which is the
    state whose value the library writes."""
    rows = pincaps[pincaps["pin"] == pin] if "pin" in pincaps.columns else pincaps.iloc[0:0]
    if rows.empty:
        raise StudyError(f"{where}: no pin run rows for pin {pin}")
    peaks = {}
    for figure in FIGURES:
        for edge in EDGES:
            values = pd.to_numeric(rows[f"{edge}_{figure}"], errors="coerce")
            if values.isna().any():
                raise StudyError(f"{where}: garbled {figure} {edge} figures of pin {pin}")
            peaks[(figure, edge)] = rows.loc[values.idxmax()].to_dict()
    return peaks


def same_printed(first: float, second: float) -> bool:
    """Equal as written to six digits, give or take one unit of the last."""
    unit = 10 ** (math.floor(math.log10(abs(second))) - 5) if second else 0.0
    return abs(first - second) <= unit * 1.0000001


def check_pin_run(pincaps: pd.DataFrame, pin: str, written: dict[str, tuple[float, float]], where: str) -> None:
    """The pin run must give the figures that the library holds."""
    peaks = peak_states(pincaps, pin, where)
    for figure, values in written.items():
        for edge, lib in zip(EDGES, values):
            run = float(peaks[(figure, edge)][f"{edge}_{figure}"])
            if not same_printed(run, lib):
                raise StudyError(f"{where}: pin {pin} {figure} {edge} is {run:.6g} fF in the pin run and "
                                 f"{lib:.6g} fF in the library, so the library is not the pin run's")


# errors

def error_frame(results: pd.DataFrame) -> pd.DataFrame:
    """Per case, driver edge and figure: the capacitor's error against the real pin in its state."""
    rows = []
    for record in results.to_dict("records"):
        real_stage = record["real_gate_ps"] + record["real_wire_ps"]
        rows.append({
            "key": record["key"], "flavour": record["flavour"], "group": record["group"],
            "scenario": record["scenario"], "slew_ps": record["slew_ps"], "length_um": record["length_um"],
            "driver_edge": record["driver_edge"], "pin_edge": record["pin_edge"], "figure": record["figure"],
            "output": percent(record["output_ps"], record["real_output_ps"]),
            "output_ps": record["output_ps"] - record["real_output_ps"],
            "stage_ps": record["gate_ps"] + record["wire_ps"] - real_stage,
            "pin_slew": percent(record["pin_slew_ps"], record["real_pin_slew_ps"]),
        })
    return pd.DataFrame(rows)


def percent(value: float, reference: float) -> float:
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise StudyError(f"cannot take an error of {value} against {reference}")
    return (value - reference) / reference * 100.0


def worst(errors: pd.Series) -> float:
    """The error of largest size, with its sign; none, or one missing, fails."""
    if errors.empty:
        raise StudyError("no errors to take the worst of")
    if errors.isna().any():
        raise StudyError("an error is missing")
    return report.worst(errors)


def summary(errors: pd.DataFrame) -> pd.DataFrame:
    """Worst and median error size per figure and layer group, for each of the three places."""
    rows = []
    for group in LENGTHS_UM:
        for figure in FIGURES:
            frame = errors[(errors["group"] == group) & (errors["figure"] == figure)]
            if frame.empty:
                continue
            row = {"figure": figure, "group": group, "cases": len(frame)}
            for place in ERRORS:
                row[f"{place}_worst"] = worst(frame[place])
                row[f"{place}_median"] = float(frame[place].abs().median())
            rows.append(row)
    return pd.DataFrame(rows)


def ranked(errors: pd.DataFrame) -> list[tuple[str, float]]:
    """Every figure with the size of its worst error at the receiving output, smallest first."""
    if errors.empty:
        raise StudyError("no cases to choose a figure from")
    sizes = {figure: abs(worst(frame["output"])) for figure, frame in errors.groupby("figure")}
    missing = sorted(set(FIGURES) - set(sizes))
    if missing:
        raise StudyError(f"no cases for the figures {', '.join(missing)}")
    return sorted(sizes.items(), key=lambda item: (item[1], item[0]))


def choose(errors: pd.DataFrame) -> str:
    """The figure with the smallest worst error at the receiving output over every case."""
    return ranked(errors)[0][0]


# one key on the bench

RESULT_COLUMNS = ("key", "flavour", "driver", "receiver", "pin", "group", "scenario", "slew_ps", "length_um",
                  "driver_edge", "pin_edge", "figure", "when", "load_ff", "cap_ff", "real_gate_ps", "real_wire_ps",
                  "real_pin_slew_ps", "real_output_ps", *FIGURE_COLUMNS)


def driver_arc(facts) -> ArcState:
    """The driving arc: the cell's first input in its first side state."""
    output = facts.outputs[0]
    pin = facts.inputs[0]
    return next(state for state in arc_states(facts.functions[output], output) if state.pin == pin)


def receiver_arc(facts, row: dict, where: str) -> ArcState:
    pin, output, when = row["pin"], row["output"], row["when"] or ""
    others = [name for name in facts.inputs if name != pin]
    try:
        side = parse_when(when, others)
    except ArcError as error:
        raise StudyError(f"{where}: {error}") from None
    for state in arc_states(facts.functions[output], output):
        if state.pin == pin and state.side_levels() == side:
            return state
    raise StudyError(f"{where}: {pin}->{output} when '{when}' is no arc state of the cell")


def read_pin_run(path: Path) -> pd.DataFrame:
    try:
        frame = pd.read_csv(path, keep_default_na=False, dtype={"when": str})
    except (FileNotFoundError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise StudyError(f"{path}: cannot be read ({error}); run make pins first") from None
    needed = ["pin", "output", "when", "load_ff"] + [f"{edge}_{figure}" for figure in FIGURES for edge in EDGES]
    lacking = [column for column in needed if column not in frame.columns]
    if lacking or frame.empty:
        raise StudyError(f"{path}: no rows or missing columns {lacking}")
    return frame


def key_cases(values, slews, lengths) -> list[StageCase]:
    """The real pin and a capacitor of each distinct value, at every slew and length."""
    return [StageCase(slew, length, cap) for slew in slews for length in lengths
            for cap in [None, *sorted(set(values))]]


def key_rows(key: StudyKey, state: dict, judged: list[tuple[str, str, float]], results) -> list[dict]:
    """One row per case, driver edge and figure judged in this state: the real pin and the figure's
    capacitor at the pin's own edge."""
    found: dict[tuple, object] = {}
    for result in results:
        case = result.case
        entry = (case.slew_ps, case.length_um, case.cap_ff, result.input_edge)
        if entry in found:
            raise StudyError(f"{key.name}: two results for {case.label} at a {result.input_edge} input")
        found[entry] = result

    rows = []
    for (slew, length, cap, edge), real in sorted(found.items(), key=lambda item: str(item[0])):
        if cap is not None:
            continue
        for figure, pin_edge, value in judged:
            if pin_edge != real.receive_edge:
                continue
            other = found.get((slew, length, value, edge))
            if other is None:
                raise StudyError(f"{key.name}: no result for {value:g} fF ({figure}) at slew {slew:g} ps, "
                                 f"{length:g} um, {edge} input")
            if other.receive_edge != real.receive_edge:
                raise StudyError(f"{key.name}: the capacitor's edge {other.receive_edge} is not the pin's "
                                 f"{real.receive_edge}")
            rows.append({"key": key.name, "flavour": key.flavour, "driver": key.driver, "receiver": key.receiver,
                         "pin": key.pin, "group": key.group, "scenario": key.scenario, "slew_ps": slew,
                         "length_um": length, "driver_edge": edge, "pin_edge": pin_edge, "figure": figure,
                         "when": state["when"] or "", "load_ff": float(state["load_ff"]), "cap_ff": value,
                         "real_gate_ps": real.gate_ps, "real_wire_ps": real.wire_ps,
                         "real_pin_slew_ps": real.receive_slew_ps, "real_output_ps": real.total_ps,
                         "gate_ps": other.gate_ps, "wire_ps": other.wire_ps, "pin_slew_ps": other.receive_slew_ps,
                         "output_ps": other.total_ps})
    if not rows:
        raise StudyError(f"{key.name}: the bench gave no real-pin result for the state '{state['when']}'")
    return rows


def run_key(key: StudyKey, library: Path, pins: Path, folder: Path, slews=SLEWS_PS, lengths=None,
            kit=None) -> pd.DataFrame:
    """Each figure and edge judged on the real pin in the state where the figure is largest, at the
    pin run's own loads: the state's output at its pin pair's smallest load, the other outputs bare
    but for FAx1's CON in an SN state, which carries the same load."""
    kit = kit or find_kit()
    where = key.name
    figures = library_figures(library).get((key.receiver_cell, key.pin))
    if figures is None:
        raise StudyError(f"{where}: {library} holds no figures of {key.receiver_cell} pin {key.pin}")
    pincaps = read_pin_run(Path(pins) / key.receiver_cell / "pincap.csv")
    check_pin_run(pincaps, key.pin, figures, where)

    states: dict[tuple[str, str], tuple[dict, list]] = {}
    for (figure, edge), row in peak_states(pincaps, key.pin, where).items():
        value = figures[figure][EDGES.index(edge)]
        entry = states.setdefault((row["output"], row["when"] or ""), (row, []))
        entry[1].append((figure, edge, value))

    receiver_facts = read_cell(kit.liberty(key.receiver_cell), key.receiver_cell)
    driver_facts = read_cell(kit.liberty(key.driver_cell), key.driver_cell)
    drive = Drive.from_state(key.driver_cell, driver_arc(driver_facts))
    rows = []
    for number, (row, judged) in enumerate(states.values()):
        receive = Receive.as_pin_run(key.receiver_cell, receiver_arc(receiver_facts, row, where),
                                     float(row["load_ff"]))
        cases = key_cases([value for _, _, value in judged], slews, lengths or LENGTHS_UM[key.group])
        results = stage.run_key(StageKey(drive, receive, key.group, key.scenario), cases,
                                Path(folder) / f"state{number}", kit=kit)
        rows += key_rows(key, row, judged, results)
    return pd.DataFrame(rows, columns=list(RESULT_COLUMNS))


def read_results(paths) -> pd.DataFrame:
    frames = []
    for path in paths:
        try:
            frame = pd.read_csv(path, keep_default_na=False, dtype={"when": str})
        except (FileNotFoundError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
            raise StudyError(f"{path}: cannot be read ({error})") from None
        lacking = [column for column in RESULT_COLUMNS if column not in frame.columns]
        if lacking or frame.empty:
            raise StudyError(f"{path}: no rows or missing columns {lacking}")
        numeric = [column for column in RESULT_COLUMNS if column.endswith(("_ps", "_ff", "_um"))]
        try:
            frame[numeric] = frame[numeric].apply(pd.to_numeric, errors="raise")
        except ValueError as error:
            raise StudyError(f"{path}: garbled figure ({error})") from None
        if frame[numeric].isna().any().any():
            raise StudyError(f"{path}: a figure is missing")
        frames.append(frame)
    if not frames:
        raise StudyError("no study results to read")
    return pd.concat(frames, ignore_index=True)


# results pages

GENERATOR = "oswirepath.cells.pinstudy"
SAMPLE_KEYS = tuple(f"R-{driver}-{receiver}-m1-{scenario}" for driver in ("INVx1", "NAND2xp33")
                    for receiver in ("INVx1.A", "NAND2xp33.B") for scenario in SCENARIOS)
SAMPLE_LENGTH_UM = 200.0
SAMPLE_TOLERANCE_PS = 0.01


def complete(results: pd.DataFrame, keys: list[StudyKey], slews=SLEWS_PS) -> None:
    """Every key, slew, length, driver edge and figure of the study must have its row, once."""
    have = list(zip(results["key"], results["slew_ps"].astype(float), results["length_um"].astype(float),
                    results["driver_edge"], results["figure"]))
    unique = set(have)
    lacking = [f"{key.name} slew {slew:g} ps {length:g} um {edge} {figure}"
               for key in keys for slew in slews for length in LENGTHS_UM[key.group] for edge in EDGES
               for figure in FIGURES if (key.name, float(slew), float(length), edge, figure) not in unique]
    if lacking:
        raise StudyError(f"{len(lacking)} study rows are missing, first {lacking[0]}")
    if len(have) != len(unique):
        raise StudyError(f"{len(have) - len(unique)} study rows repeat a case")


SAMPLE_ORDER = ["key", "slew_ps", "driver_edge", "figure"]


def sample_rows(results: pd.DataFrame) -> pd.DataFrame:
    rows = results[results["key"].isin(SAMPLE_KEYS) & (results["length_um"].astype(float) == SAMPLE_LENGTH_UM)]
    return rows.sort_values(SAMPLE_ORDER).reset_index(drop=True)


def stamp(run: str, digest: str, chosen: str) -> str:
    return f"generated by {GENERATOR} from run {run}, pin figures digest {digest}, chosen figure {chosen}"


_STAMP = re.compile(r"generated by " + re.escape(GENERATOR) +
                    r" from run (\S+), pin figures digest ([0-9a-f]{16}), chosen figure (\w+)")


def read_stamp(line: str, where: str) -> tuple[str, str, str]:
    match = _STAMP.search(line)
    if match is None:
        raise StudyError(f"{where}: first line {line.strip()!r} carries no study stamp")
    return match.group(1), match.group(2), match.group(3)


def plot(errors: pd.DataFrame, path: Path, run: str) -> None:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import NullFormatter

    figure = Figure(figsize=(9, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, len(LENGTHS_UM), sharey=True)
    offsets = {name: offset for name, offset in zip(FIGURES, (0.92, 1.0, 1.08))}
    for axis, group in zip(axes, LENGTHS_UM):
        frame = errors[errors["group"] == group]
        for name in FIGURES:
            rows = frame[frame["figure"] == name]
            axis.scatter(rows["length_um"].astype(float) * offsets[name], rows["output"], s=6, alpha=0.4,
                         label=name)
        axis.set_xscale("log")
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.axhline(0.0, color="black", linewidth=0.5)
        axis.set_title(group)
        axis.set_xlabel("wire length (um)")
    axes[0].set_ylabel("error at the receiving output (%)")
    axes[-1].legend(title="pin figure", markerscale=3)
    figure.suptitle(f"Capacitor in place of the real pin, run {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": GENERATOR})


def worst_case(errors: pd.DataFrame, figure: str, group: str, length: float, scenario: str) -> dict:
    rows = errors[(errors["figure"] == figure) & (errors["group"] == group) &
                  (errors["length_um"].astype(float) == length) & (errors["scenario"] == scenario)]
    if rows.empty:
        raise StudyError(f"no {figure} cases on {group} at {length:g} um and {scenario}")
    return rows.loc[rows["output"].abs().idxmax()].to_dict()


def report_text(results: pd.DataFrame, errors: pd.DataFrame, run: str, digest: str, chosen: str,
                seconds: dict) -> str:
    table = summary(errors)
    rows = []
    for record in table.to_dict("records"):
        rows.append([record["figure"], record["group"], str(record["cases"])] +
                    [f"{record[f'{place}_worst']:+.2f} / {record[f'{place}_median']:.2f}" for place in ERRORS])
    order = ranked(errors)
    edges = len(results) // len(FIGURES)
    lines = [f".. {stamp(run, digest, chosen)}", "",
             "Pin capacitance study", "=====================", "",
             f"Run {run} put a capacitor of each pin figure in place of the real receiving pin on the stage bench "
             f"and compared the delays with the real pin's. It judged {results['key'].nunique()} keys, "
             f"{edges // 2} cases (each a slew and a length) and both driver edges of each, with four drivers into "
             f"every input pin of the seven cell kinds at rho4 and rho5. Each figure and edge is judged on the real "
             f"pin in the side state where it is largest, whose value the library holds, at the pin run's loads "
             f"(the state's output at its smallest table load, the other outputs bare but for FAx1's CON in an SN "
             f"state, which carries the same load). Errors are capacitor minus "
             f"real pin, given as worst (with its sign) and median size, in percent of the real pin's figure or in "
             f"ps. The stage to the receiving pin is given in ps, because its delay is near zero or negative for a "
             f"fast driver on a slow ramp over a short wire.", "",
             *report.rst_table(["figure", "group", "cases"] + [f"{place} worst / median" for place in ERRORS.values()],
                               rows),
             f"The figure with the smallest worst error at the receiving output is **{chosen}**, "
             + ", ".join(f"{figure} {size:.2f}%" for figure, size in order)
             + f" (a margin of {order[1][1] - order[0][1]:.2f} points to the next).", ""]

    chosen_rows = []
    for scenario in SCENARIOS:
        case = worst_case(errors, chosen, "m1", 200.0, scenario)
        chosen_rows.append([scenario, case["key"], f"{float(case['slew_ps']):g}", case["driver_edge"],
                            f"{case['output']:+.2f}", f"{case['output_ps']:+.2f}", f"{case['stage_ps']:+.2f}",
                            f"{case['pin_slew']:+.2f}"])
    lines += ["Worst case of the chosen figure on 200 um of metal 1:", "",
              *report.rst_table(["scenario", "key", "slew ps", "driver edge", "output %", "output ps", "pin ps",
                                 "pin slew %"], chosen_rows)]
    if seconds:
        lines += [f"The bench spent {seconds['cpu']:.0f} CPU s on {seconds['transients']:.0f} transients.", ""]
    lines += [".. image:: pin_capacitance.png", ""]
    return "\n".join(lines)


def write_report(results: pd.DataFrame, keys: list[StudyKey], library: Path, out: Path, run: str,
                 seconds: dict | None = None) -> str:
    complete(results, keys)
    written = library_figures(library)
    digest = figures_digest(written)
    for record in results.to_dict("records"):
        figures = written[(cell_name(record["receiver"], record["flavour"]), record["pin"])]
        value = figures[record["figure"]][EDGES.index(record["pin_edge"])]
        if not math.isclose(float(record["cap_ff"]), value, rel_tol=1e-9):
            raise StudyError(f"{record['key']}: the {record['figure']} capacitor {record['cap_ff']} fF is not "
                             f"the library's {value:g} fF")
    judged = {(cell_name(row["receiver"], row["flavour"]), row["pin"]) for row in results.to_dict("records")}
    if judged != set(written):
        raise StudyError(f"the study judged {len(judged)} pins and the library holds {len(written)}")

    errors = error_frame(results)
    chosen = choose(errors)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "pin_capacitance.rst").write_text(report_text(results, errors, run, digest, chosen, seconds or {}))
    plot(errors, out / "pin_capacitance.png", run)
    sample = sample_rows(results)
    with open(out / "pin_capacitance_sample.csv", "w") as handle:
        handle.write(f"# {stamp(run, digest, chosen)}\n")
        sample.to_csv(handle, index=False, float_format="%.6g")
    return chosen


def read_sample(path: Path) -> tuple[tuple[str, str, str], pd.DataFrame]:
    try:
        with open(path) as handle:
            first = handle.readline()
            frame = pd.read_csv(handle, keep_default_na=False, dtype={"when": str})
    except (OSError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    return read_stamp(first, str(path)), frame


def check_sample(built: pd.DataFrame, committed_path: Path, library: Path) -> list[str]:
    """The CI sample against the committed study: same pin figures, same delays."""
    (run, digest, chosen), committed = read_sample(committed_path)
    problems = []
    current = figures_digest(library_figures(library))
    if digest != current:
        problems.append(f"the committed study judged pin figures {digest}, the library holds {current}; "
                        f"run make pincap-study again")
    built = sample_rows(built)
    expected = len(EDGES) * len(SAMPLE_KEYS) * len(SLEWS_PS) * len(FIGURES)
    if len(built) != len(committed) or len(built) != expected:
        problems.append(f"the sample has {len(built)} rows, the committed study {len(committed)}, "
                        f"and {expected} are expected")
        return problems
    merged = built.merge(committed, on=["key", "slew_ps", "length_um", "driver_edge", "figure"],
                         suffixes=("", "_committed"))
    if len(merged) != len(built):
        problems.append(f"only {len(merged)} of {len(built)} sample rows are in the committed study")
    columns = [column for column in RESULT_COLUMNS if column.endswith("_ps") and column != "slew_ps"]
    for record in merged.to_dict("records"):
        for column in columns:
            gap = abs(float(record[column]) - float(record[f"{column}_committed"]))
            if not gap <= SAMPLE_TOLERANCE_PS:
                problems.append(f"{record['key']} slew {record['slew_ps']:g} ps {record['driver_edge']}: {column} "
                                f"{float(record[column]):.4f} ps against {float(record[f'{column}_committed']):.4f} "
                                f"ps committed")
    return problems


def bench_seconds(folders, pattern: str = "state*/stats.json") -> dict:
    """CPU seconds and transients that the bench spent over every key."""
    cpu = transients = 0.0
    paths = []
    for folder in folders:
        found = sorted(Path(folder).glob(pattern))
        if not found:
            raise StudyError(f"{folder}: no bench stats matching {pattern}")
        paths += found
    for path in paths:
        try:
            stats = json.loads(path.read_text())
            cpu += float(stats["cpu_seconds"])
            transients += int(stats["transients"])
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: cannot be read ({error})") from None
    return {"cpu": cpu, "transients": transients}
