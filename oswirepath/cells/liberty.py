"""Liberty writing: one cell group per file, and the library header of each flavour."""

from __future__ import annotations

import re

import numpy as np
import pandas as pd

from .arcs import (ArcError, ArcState, arc_states, is_load_convention, load_convention, loaded_with, parse_when,
                   sense_in_state, worst_of)
from .header import CHECK_PREFIX, CellFacts, HeaderFacts
from . import pincap
from .measure import FIGURES, pincap_columns

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TEMPLATE = "oswirepath_delay"
GENERATOR = "oswirepath.cells.liberty"

# ABC (abc -liberty in Yosys) asserts when a table's own index differs in length from its
# template's, so every table names a template of its own shape.
_TEMPLATE_USE = re.compile(rf'\(({TEMPLATE}_(\d+)x(\d+))\) \{{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);')


def template_name(slews: int, loads: int) -> str:
    return f"{TEMPLATE}_{slews}x{loads}"


def templates_of(texts) -> dict[str, tuple[tuple[float, ...], tuple[float, ...]]]:
    """Every table template that the cell groups name, with the index of its first table."""
    found: dict[str, tuple[tuple[float, ...], tuple[float, ...]]] = {}
    for text in texts:
        for name, rows, columns, index_1, index_2 in _TEMPLATE_USE.findall(text):
            slews = tuple(float(value) for value in index_1.split(","))
            loads = tuple(float(value) for value in index_2.split(","))
            if (len(slews), len(loads)) != (int(rows), int(columns)):
                raise LibertyError(f"a table naming {name} has a {len(slews)} x {len(loads)} index")
            found.setdefault(name, (slews, loads))
    if not found:
        raise LibertyError("no table names a lookup template, so the header would have none")
    return dict(sorted(found.items(), key=lambda item: (len(item[1][0]), len(item[1][1]))))


class LibertyError(Exception):
    pass


def _numbers(values) -> str:
    return ", ".join(f"{float(v):.6g}" for v in values)


def table_arrays(measures: pd.DataFrame, output: str, pin: str, when: str):
    """Slew axis, load axis and the four tables of one arc state from the measurement rows."""
    rows = measures[(measures["output"] == output) & (measures["pin"] == pin) & (measures["when"] == when)]
    if rows.empty:
        raise LibertyError(f"no measurements for {pin}->{output} when '{when}'")
    slews = sorted(set(rows["slew_ps"].astype(float)))
    loads = sorted(set(rows["load_ff"].astype(float)))
    if len(rows) != len(slews) * len(loads) or rows.duplicated(["slew_ps", "load_ff"]).any():
        raise LibertyError(f"{pin}->{output} when '{when}': {len(rows)} rows do not fill a "
                           f"{len(slews)} x {len(loads)} grid")
    ordered = rows.sort_values(["slew_ps", "load_ff"])
    tables = {}
    for quantity in QUANTITIES:
        values = ordered[quantity].to_numpy(dtype=float).reshape(len(slews), len(loads))
        if np.isnan(values).any():
            raise LibertyError(f"{pin}->{output} when '{when}': {quantity} has missing entries")
        tables[quantity] = values
    return slews, loads, tables


def _table_text(name: str, slews, loads, values, indent: str) -> list[str]:
    lines = [f"{indent}{name} ({template_name(len(slews), len(loads))}) {{",
             f'{indent}  index_1 ("{_numbers(slews)}");',
             f'{indent}  index_2 ("{_numbers(loads)}");',
             f"{indent}  values ( \\"]
    for number, row in enumerate(values):
        end = ", \\" if number < len(values) - 1 else " \\"
        lines.append(f'{indent}    "{_numbers(row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _timing_text(pin: str, sense: str, when: str, sdf_cond: str, slews, loads, tables) -> list[str]:
    indent = "      "
    lines = [f"{indent}timing () {{",
             f'{indent}  related_pin : "{pin}";',
             f"{indent}  timing_sense : {sense};",
             f"{indent}  timing_type : combinational;"]
    if when:
        lines += [f'{indent}  when : "{when}";', f'{indent}  sdf_cond : "{sdf_cond}";']
    for quantity in QUANTITIES:
        lines += _table_text(quantity, slews, loads, tables[quantity], indent + "  ")
    lines.append(f"{indent}}}")
    return lines


def pin_figures(pincaps: pd.DataFrame, pin: str) -> dict[str, tuple[float, float]]:
    """Rise and fall of each pin capacitance figure, each the largest over the pin's side states."""
    columns = pincap_columns()
    lacking = [column for column in ["pin"] + columns if column not in pincaps.columns]
    if lacking:
        raise LibertyError(f"no pin capacitance measured for {pin}: the table lacks {', '.join(lacking)}")
    rows = pincaps[pincaps["pin"] == pin]
    if rows.empty:
        raise LibertyError(f"no pin capacitance measured for {pin}")
    figures = {}
    for figure in FIGURES:
        values = rows[[f"rise_{figure}", f"fall_{figure}"]].to_numpy(dtype=float)
        if np.isnan(values).any() or (values <= 0).any():
            raise LibertyError(f"pin capacitance ({figure}) of {pin} missing or not positive: {values.tolist()}")
        figures[figure] = (float(values[:, 0].max()), float(values[:, 1].max()))
    return figures


FIGURE_COMMENT = "pin run figures in fF, rise and fall:"


def input_pin_text(pin: str, figures: dict[str, tuple[float, float]], written: str | None = None) -> list[str]:
    """An input pin group: the written figure, a range from the smallest figure up to it, and every
    figure in a comment.

    OpenSTA 3.1.0 reads each capacitance range as the pin's min and max capacitance and times max
    paths at its top, so a range reaching past the written figure would replace it. The range
    therefore stops at the written figure, as the kit's own ranges do."""
    written = written or pincap.WRITTEN_FIGURE
    if written not in figures:
        raise LibertyError(f"pin {pin}: no {written!r} figure among {', '.join(figures)}")
    rise, fall = figures[written]
    rises = [value[0] for value in figures.values() if value[0] <= rise]
    falls = [value[1] for value in figures.values() if value[1] <= fall]
    listed = ", ".join(f"{figure} {values[0]:.6g} {values[1]:.6g}" for figure, values in figures.items())
    return [f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      /* {FIGURE_COMMENT} {listed} */",
            f"      capacitance : {max(rise, fall):.6g};",
            f"      rise_capacitance : {rise:.6g};",
            f"      fall_capacitance : {fall:.6g};",
            f"      rise_capacitance_range ({min(rises):.6g}, {rise:.6g});",
            f"      fall_capacitance_range ({min(falls):.6g}, {fall:.6g});",
            "    }"]


def cell_text(facts: CellFacts, area: float, measures: pd.DataFrame, pincaps: pd.DataFrame,
              source: str, check: str | None = None) -> str:
    """The cell group of one characterised cell, led by the line naming its generator and the
    line saying how its grid was checked."""
    lines = [f"/* generated by {GENERATOR} from {source} */"]
    if check is not None:
        lines.append(f"/* {check} */")
    lines.append(f"  cell ({facts.name}) {{")
    convention = load_convention(facts.name)
    if convention is not None:
        lines.append("    " + convention)
    lines += [f"    area : {area:.6g};",
              "    pg_pin (VDD) {", '      voltage_name : "VDD";', "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", '      voltage_name : "VSS";', "      pg_type : primary_ground;", "    }"]

    for pin in facts.inputs:
        lines += input_pin_text(pin, pin_figures(pincaps, pin))

    for output in facts.outputs:
        rows = measures[measures["output"] == output]
        if rows.empty:
            raise LibertyError(f"{facts.name}: no measurements for output {output}")
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{facts.functions[output]}";',
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      max_capacitance : {rows['load_ff'].max():.6g};"]
        for pin in facts.inputs:
            lines += _pair_text(facts, rows, output, pin)
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def _pair_text(facts: CellFacts, measures: pd.DataFrame, output: str, pin: str) -> list[str]:
    """The timing groups of one pin pair, its states and then its default arc."""
    rows = measures[(measures["output"] == output) & (measures["pin"] == pin)]
    states = rows[["when", "sdf_cond", "sense"]].drop_duplicates()
    expected = [state for state in arc_states(facts.functions[output], output) if state.pin == pin]
    check_states(facts, output, pin, states, expected)
    if states.empty:
        return []
    lines = []
    arcs = [table_arrays(measures, output, pin, when) for when in states["when"]]
    for (when, sdf_cond, sense), arc in zip(states.itertuples(index=False), arcs):
        lines += _timing_text(pin, sense, when, sdf_cond, arc[0], arc[1], arc[2])

    # The default arc comes after its states. OpenSTA's write_sdf prints the arcs of a pin
    # pair in reverse order, and read_sdf lets a plain IOPATH set every arc of the pair, so
    # only this order gives each state its own delay when the SDF is read back.
    if len(states) > 1:
        slews, loads = arcs[0][0], arcs[0][1]
        if any(arc[0] != slews or arc[1] != loads for arc in arcs):
            raise LibertyError(f"{facts.name} {pin}->{output}: states differ in grid, no default arc")
        worst = {q: worst_of([arc[2][q] for arc in arcs]) for q in QUANTITIES}
        sense = default_sense_from(states["sense"])
        lines += _timing_text(pin, sense, "", "", slews, loads, worst)
    return lines


def _pair_span(lines: list[str], output: str, pin: str, where: str) -> tuple[int, int]:
    """First and past-last line of the timing groups of one pin pair in a cell file of ours."""
    try:
        start = lines.index(f"    pin ({output}) {{")
    except ValueError:
        raise LibertyError(f"{where}: no pin ({output}) group") from None
    spans = []
    number = start + 1
    while number < len(lines) and lines[number] != "    }":
        if lines[number] != "      timing () {":
            number += 1
            continue
        try:
            end = lines.index("      }", number) + 1
        except ValueError:
            raise LibertyError(f"{where}: timing group at line {number + 1} is not closed") from None
        if f'        related_pin : "{pin}";' in lines[number:end]:
            spans.append((number, end))
        number = end
    if number >= len(lines):
        raise LibertyError(f"{where}: pin ({output}) group is not closed")
    if not spans:
        raise LibertyError(f"{where}: no timing group of {pin}->{output}")
    if any(first[1] != second[0] for first, second in zip(spans, spans[1:])):
        raise LibertyError(f"{where}: the timing groups of {pin}->{output} are not together")
    return spans[0][0], spans[-1][1]


# the part of a check line that a run on some pin pairs keeps from the run that checked every pair
EARLIER = "; earlier run on every pair: "


def spliced_check(committed: str, check: str, names: str, where: str) -> str:
    """The check line of a cell whose named pin pairs were checked again: the new check on those
    pairs, each earlier pairs check on pairs it does not cover, and the first check on every pair
    as the committed line gives it."""
    if not (committed.startswith(f"/* {CHECK_PREFIX} ") and committed.endswith(" */")):
        raise LibertyError(f"{where}: second line is not an interval check line: {committed!r}")
    if not check.startswith(f"{CHECK_PREFIX} "):
        raise LibertyError(f"{where}: the run's check line is garbled: {check!r}")
    body = committed[len(f"/* {CHECK_PREFIX} "):-len(" */")]
    records, earlier = [], body
    if EARLIER in body:
        head, earlier = body.split(EARLIER, 1)
        records = head.split("; ")
    new_pairs = set(names.split(", "))
    kept = []
    for record in records:
        result, on, pairs = record.rpartition(" on ")
        if not on or not result:
            raise LibertyError(f"{where}: check record {record!r} names no pin pairs")
        if not set(pairs.split(", ")) <= new_pairs:
            kept.append(record)
    return "/* " + "; ".join([f"{check} on {names}", *kept]) + f"{EARLIER}{earlier} */"


def splice_pairs(committed: str, facts: CellFacts, measures: pd.DataFrame, committed_name: str,
                 source: str, check: str | None = None) -> str:
    """A committed cell file of ours with the timing groups of the measured pin pairs written afresh;
    every other line, pin capacitances included, is kept as it is. A run that checked its pairs
    between grid points (check, its own check line) adds its check to the check line; a run on the
    committed grid alone keeps that line."""
    lines = committed.splitlines()
    if not lines or not lines[0].startswith(f"/* generated by {GENERATOR} "):
        raise LibertyError(f"{committed_name}: not a cell file written by {GENERATOR}")
    if measures.empty:
        raise LibertyError(f"{committed_name}: no measurements to write into it")
    pairs = sorted(set(zip(measures["output"], measures["pin"])))
    for output, pin in pairs:
        if output not in facts.functions:
            raise LibertyError(f"{facts.name}: {output} is not an output")
        first, last = _pair_span(lines, output, pin, committed_name)
        lines[first:last] = _pair_text(facts, measures, output, pin)
    names = ", ".join(f"{pin}->{output}" for output, pin in pairs)
    lines[0] = f"/* generated by {GENERATOR} from {committed_name}, with {names} from {source} */"
    if len(lines) < 3:
        raise LibertyError(f"{committed_name}: no check line and cell group")
    if check is not None and f"/* {check} */" != lines[1]:
        lines[1] = spliced_check(lines[1], check, names, committed_name)
    # The comment on the output loads stays where it was. It comes in, or replaces an earlier rule's,
    # only when the run measured every pair of the outputs it names (every SN pair of FAx1); a run
    # on some of them under another rule, or under none, would mix two rules in one cell.
    convention = load_convention(facts.name)
    cell_line = f"  cell ({facts.name}) {{"
    if cell_line not in lines:
        raise LibertyError(f"{committed_name}: no cell ({facts.name}) group")
    at = lines.index(cell_line) + 1
    found = [number for number, line in enumerate(lines) if is_load_convention(line)]
    if len(found) > 1:
        raise LibertyError(f"{committed_name}: {len(found)} output-load comments, at lines "
                           f"{', '.join(str(number + 1) for number in found)}")
    ruled = {(output, pin) for output in loaded_with(facts.name)
             for pin in facts.inputs if output in facts.functions}
    every = ruled <= set(pairs)
    present = lines[found[0]].strip() if found else None
    if convention is not None and present != convention:
        if ruled & set(pairs) and not every:
            raise LibertyError(f"{committed_name}: its tables follow {present or 'no output-load rule'}, and a "
                               f"run on {names} alone cannot change that rule")
        if every and found:
            lines[found[0]] = "    " + convention
        elif every:
            lines.insert(at, "    " + convention)
    return "\n".join(lines) + "\n"


def splice_pins(committed: str, facts: CellFacts, pincaps: pd.DataFrame, committed_name: str, source: str) -> str:
    """A committed cell file of ours with every input pin group written afresh from a pin run; the
    timing groups and the check line are kept as they are."""
    lines = committed.splitlines()
    if not lines or not lines[0].startswith(f"/* generated by {GENERATOR} "):
        raise LibertyError(f"{committed_name}: not a cell file written by {GENERATOR}")
    for pin in facts.inputs:
        try:
            first = lines.index(f"    pin ({pin}) {{")
            last = lines.index("    }", first) + 1
        except ValueError:
            raise LibertyError(f"{committed_name}: no closed pin ({pin}) group") from None
        if "      direction : input;" not in lines[first:last]:
            raise LibertyError(f"{committed_name}: pin ({pin}) is not an input")
        lines[first:last] = input_pin_text(pin, pin_figures(pincaps, pin))
    lines[0] = f"/* generated by {GENERATOR} from {committed_name}, with pin capacitances from {source} */"
    return "\n".join(lines) + "\n"


def refigure(committed: str, figures: dict[str, dict[str, tuple[float, float]]], written: str,
             committed_name: str) -> str:
    """A committed cell file with every input pin group written again from its figures, writing
    another of them; the timing groups are kept as they are."""
    lines = committed.splitlines()
    for pin, values in figures.items():
        try:
            first = lines.index(f"    pin ({pin}) {{")
            last = lines.index("    }", first) + 1
        except ValueError:
            raise LibertyError(f"{committed_name}: no closed pin ({pin}) group") from None
        lines[first:last] = input_pin_text(pin, values, written)
    return "\n".join(lines) + "\n"


def check_states(facts: CellFacts, output: str, pin: str, states: pd.DataFrame,
                 expected: list[ArcState]) -> None:
    """Each measured state must sensitise its pin with its recorded sense, and none may be missing."""
    function = facts.functions[output]
    others = [name for name in facts.inputs if name != pin]
    where = f"{facts.name} {pin}->{output}"
    found = []
    for when, sdf_cond, sense in states.itertuples(index=False):
        try:
            side = parse_when(when, others)
            actual = sense_in_state(function, pin, side)
        except ArcError as error:
            raise LibertyError(f"{where} when '{when}': {error}") from None
        state = ArcState(output, pin, tuple(sorted(side.items())), actual)
        if actual != sense:
            raise LibertyError(f"{where} when '{when}': measured as {sense}, the function gives {actual}")
        if sdf_cond != state.sdf_cond:
            raise LibertyError(f"{where} when '{when}': sdf_cond '{sdf_cond}' should be '{state.sdf_cond}'")
        found.append(state)
    lacking = [state.when or "(no side inputs)" for state in expected if state not in found]
    if lacking:
        raise LibertyError(f"{where}: no measurements for the states {', '.join(lacking)}")


def default_sense_from(senses) -> str:
    unique = sorted(set(senses))
    return unique[0] if len(unique) == 1 else "non_unate"


def header_text(facts: HeaderFacts, library: str, templates) -> str:
    """Library header carrying the kit's units, thresholds and operating conditions."""
    cap_value, cap_unit = facts.capacitive_load_unit
    lines = [f"/* generated by {GENERATOR} from {facts.source} */",
             f"library ({library}) {{",
             '  comment : "NLDM tables characterised in ngspice by oswirepath";',
             "  delay_model : table_lookup;",
             f"  capacitive_load_unit ({cap_value:g},{cap_unit});",
             f'  current_unit : "{facts.current_unit}";',
             f'  leakage_power_unit : "{facts.leakage_power_unit}";',
             f'  pulling_resistance_unit : "{facts.pulling_resistance_unit}";',
             f'  time_unit : "{facts.time_unit}";',
             f'  voltage_unit : "{facts.voltage_unit}";',
             f"  voltage_map (VDD, {facts.voltage_map['VDD']:g});",
             f"  voltage_map (VSS, {facts.voltage_map['VSS']:g});",
             f"  nom_process : {facts.nom_process:g};",
             f"  nom_temperature : {facts.nom_temperature:g};",
             f"  nom_voltage : {facts.nom_voltage:g};",
             f"  input_threshold_pct_fall : {facts.input_threshold_pct_fall:g};",
             f"  input_threshold_pct_rise : {facts.input_threshold_pct_rise:g};",
             f"  output_threshold_pct_fall : {facts.output_threshold_pct_fall:g};",
             f"  output_threshold_pct_rise : {facts.output_threshold_pct_rise:g};",
             f"  slew_derate_from_library : {facts.slew_derate_from_library:g};",
             f"  slew_lower_threshold_pct_fall : {facts.slew_lower_threshold_pct_fall:g};",
             f"  slew_lower_threshold_pct_rise : {facts.slew_lower_threshold_pct_rise:g};",
             f"  slew_upper_threshold_pct_fall : {facts.slew_upper_threshold_pct_fall:g};",
             f"  slew_upper_threshold_pct_rise : {facts.slew_upper_threshold_pct_rise:g};",
             f"  operating_conditions ({facts.operating_conditions}) {{",
             f"    process : {facts.process:g};",
             f"    temperature : {facts.temperature:g};",
             f"    voltage : {facts.voltage:g};",
             "  }",
             f"  default_operating_conditions : {facts.operating_conditions};"]
    for name, (slews, loads) in templates.items():
        lines += [f"  lu_table_template ({name}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_numbers(slews)}");',
                  f'    index_2 ("{_numbers(loads)}");',
                  "  }"]
    return "\n".join(lines) + "\n"
