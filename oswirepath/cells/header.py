"""Kit facts read from the ASAP7 Liberty headers and cell groups."""

from __future__ import annotations

import gzip
import math
import re
import zlib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class HeaderFacts:
    source: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: str
    process: float
    temperature: float
    voltage: float
    voltage_map: dict[str, float]


@dataclass(frozen=True)
class CellFacts:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    slews: tuple[float, ...]
    loads: tuple[float, ...]


# unit attribute -> base unit after the scale and SI prefix
UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}
_UNIT = re.compile(r"^(1|10|100)([fpnumk]?)([A-Za-z]+)$")
CAPACITANCE_UNITS = ("ff", "pf")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")
CONDITIONS = ("process", "temperature", "voltage")
POWER_RAILS = ("VDD", "VSS")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# The kit's FAx1 times SN from CON with one edge per arc, hence the single-edge types.
TABLES_BY_TYPE = {
    "combinational": TABLES,
    "combinational_rise": ("cell_rise", "rise_transition"),
    "combinational_fall": ("cell_fall", "fall_transition"),
}

# Comments and strings are taken whole so that braces and "cell (" inside them are skipped.
# The leading run of plain characters keeps the scan of a 20 MB kit file under a second.
_TOKEN = re.compile(
    r'[^/"{}c]*(?:(/\*.*?\*/|"[^"\\]*(?:\\.[^"\\]*)*"|\bcell\s*\(|[{}])|.)', re.DOTALL
)
_CELL_ARGUMENT = re.compile(r'\s*"?([^"\s)]+)"?\s*\)')


@dataclass(frozen=True)
class _Scan:
    text: str
    header_end: int
    cells: dict[str, tuple[int, int]]


@lru_cache(maxsize=4)
def _scan(path: Path) -> _Scan:
    name = path.name
    try:
        raw = path.read_bytes()
        if path.suffix == ".gz":
            raw = gzip.decompress(raw)
        text = raw.decode("utf-8")
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise HeaderError(f"{path}: cannot read ({error})") from None

    # cell spans by brace matching
    depth = 0
    header_end: int | None = None
    cells: dict[str, tuple[int, int]] = {}
    current: tuple[str, int] | None = None
    for token in _TOKEN.finditer(text):
        word = token.group(1)
        if word is None:
            continue
        if word == "{":
            depth += 1
        elif word == "}":
            depth -= 1
            if depth < 0:
                raise HeaderError(f"{name}: unbalanced '}}' at offset {token.start(1)}")
            if depth == 1 and current is not None:
                cells[current[0]] = (current[1], token.end())
                current = None
            elif depth == 0 and header_end is None:
                header_end = token.start(1)
        elif word.startswith("cell") and depth == 1:
            argument = _CELL_ARGUMENT.match(text, token.end())
            if argument is None:
                raise HeaderError(f"{name}: cell group without a name at offset {token.start(1)}")
            if argument.group(1) in cells:
                raise HeaderError(f"{name}: cell {argument.group(1)} given twice")
            if header_end is None:
                header_end = token.start(1)
            current = (argument.group(1), token.start(1))
    if current is not None:
        raise HeaderError(f"{name}: cell {current[0]} is not closed")
    if header_end is None or depth != 0:
        raise HeaderError(f"{name}: no closed library group")
    return _Scan(text, header_end, cells)


def _parse(name: str, text: str, what: str) -> Group:
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{name}: {what} does not parse ({error})") from None
    if library.group_name != "library":
        raise HeaderError(f"{name}: top group is {library.group_name}, not library")
    return library


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def _number(value) -> float:
    if isinstance(value, bool):
        raise ValueError
    number = float(value) if isinstance(value, (int, float)) else float(_text(value).strip())
    if not math.isfinite(number):
        raise ValueError
    return number


def _single(group: Group, attribute: str, name: str, where: str = ""):
    values = group.get_attributes(attribute)
    if not values:
        raise HeaderError(f"{name}: {where}{attribute} missing")
    if len(values) > 1:
        raise HeaderError(f"{name}: {where}{attribute} given {len(values)} times")
    return values[0]


def _float(group: Group, attribute: str, name: str, where: str = "") -> float:
    value = _single(group, attribute, name, where)
    try:
        return _number(value)
    except ValueError:
        raise HeaderError(f"{name}: {where}{attribute} garbled: {_text(value)!r}") from None


def _unit(group: Group, attribute: str, name: str) -> str:
    value = _single(group, attribute, name)
    text = _text(value).strip()
    match = _UNIT.match(text)
    if match is None or match.group(3) != UNITS[attribute]:
        raise HeaderError(f"{name}: {attribute} garbled: {text!r}")
    return text


def _capacitive_load_unit(group: Group, name: str) -> tuple[float, str]:
    attribute = "capacitive_load_unit"
    value = _single(group, attribute, name)
    try:
        if not isinstance(value, list) or len(value) != 2:
            raise ValueError
        scale = _number(value[0])
        unit = _text(value[1]).strip().lower()
        if scale <= 0 or unit not in CAPACITANCE_UNITS:
            raise ValueError
    except ValueError:
        raise HeaderError(f"{name}: {attribute} garbled: {value!r}") from None
    return scale, unit


def _voltage_map(group: Group, name: str) -> dict[str, float]:
    attribute = "voltage_map"
    rails: dict[str, float] = {}
    for value in group.get_attributes(attribute):
        try:
            if not isinstance(value, list) or len(value) != 2:
                raise ValueError
            rail = _text(value[0]).strip()
            if not rail or rail in rails:
                raise ValueError
            rails[rail] = _number(value[1])
        except ValueError:
            raise HeaderError(f"{name}: {attribute} garbled: {value!r}") from None
    for rail in POWER_RAILS:
        if rail not in rails:
            raise HeaderError(f"{name}: {attribute} for {rail} missing")
    return rails


@lru_cache(maxsize=None)
def _read_header(path: Path) -> HeaderFacts:
    name = path.name
    scan = _scan(path)
    library = _parse(name, scan.text[: scan.header_end] + "}\n", "header")

    units = {attribute: _unit(library, attribute, name) for attribute in UNITS}
    capacitance = _capacitive_load_unit(library, name)

    # thresholds and derate
    thresholds = {attribute: _float(library, attribute, name) for attribute in THRESHOLDS}
    for attribute, value in thresholds.items():
        if not 0 <= value <= 100:
            raise HeaderError(f"{name}: {attribute} {value:g} lies outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise HeaderError(
                f"{name}: slew_lower_threshold_pct_{edge} {lower:g} is not below "
                f"slew_upper_threshold_pct_{edge} {upper:g}"
            )
    derate = _float(library, "slew_derate_from_library", name)
    if not 0 < derate <= 1:
        raise HeaderError(f"{name}: slew_derate_from_library {derate:g} lies outside (0, 1]")

    # operating conditions
    nominals = {attribute: _float(library, attribute, name) for attribute in NOMINALS}
    default = _text(_single(library, "default_operating_conditions", name)).strip()
    groups = library.get_groups("operating_conditions", default)
    if len(groups) != 1:
        count = "no" if not groups else f"{len(groups)}"
        raise HeaderError(
            f"{name}: default_operating_conditions names {default!r}, "
            f"but the header has {count} operating_conditions ({default}) groups"
        )
    where = f"operating_conditions ({default}) "
    conditions = {attribute: _float(groups[0], attribute, name, where) for attribute in CONDITIONS}

    return HeaderFacts(
        source=name,
        capacitive_load_unit=capacitance,
        slew_derate_from_library=derate,
        operating_conditions=default,
        voltage_map=_voltage_map(library, name),
        **units,
        **thresholds,
        **nominals,
        **conditions,
    )


def read_header(path: Path) -> HeaderFacts:
    return _read_header(Path(path))


def _index(table: Group, attribute: str, name: str, where: str) -> tuple[float, ...]:
    value = _single(table, attribute, name, where)
    try:
        parts = value if isinstance(value, list) else [value]
        points = tuple(
            _number(word) for part in parts for word in _text(part).split(",")
        )
        if not points or any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise ValueError
    except ValueError:
        raise HeaderError(f"{name}: {where}{attribute} garbled: {value!r}") from None
    return points


def _pins(group: Group, name: str, cell: str) -> tuple[list[str], list[str], dict[str, str]]:
    """Input and output pins in order of appearance, and each output's function."""
    inputs: list[str] = []
    outputs: list[str] = []
    functions: dict[str, str] = {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise HeaderError(f"{name}: cell {cell} has a pin group without one name")
        pin_name = _text(pin.args[0]).strip()
        where = f"cell {cell} pin {pin_name} "
        direction = _text(_single(pin, "direction", name, where)).strip()
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            function = _text(_single(pin, "function", name, where)).strip()
            if not function:
                raise HeaderError(f"{name}: {where}function is empty")
            functions[pin_name] = function
        else:
            raise HeaderError(f"{name}: {where}direction {direction!r} is neither input nor output")
    if not inputs or not outputs:
        raise HeaderError(f"{name}: cell {cell} needs input and output pins")
    return inputs, outputs, functions


def _library_cell_group(path: Path, cell: str) -> Group:
    """One cell group of a whole library, parsed alone."""
    scan = _scan(path)
    if cell not in scan.cells:
        raise HeaderError(f"{path.name}: cell {cell} missing")
    start, end = scan.cells[cell]
    library = _parse(path.name, "library (x) {\n" + scan.text[start:end] + "\n}\n", f"cell {cell}")
    return library.get_groups("cell")[0]


@lru_cache(maxsize=None)
def _read_cell(path: Path, cell: str) -> CellFacts:
    name = path.name
    group = _library_cell_group(path, cell)
    inputs, outputs, functions = _pins(group, name, cell)
    pins = group.get_groups("pin")

    # one grid for every delay and transition table
    grid: tuple[tuple[float, ...], tuple[float, ...], str] | None = None
    for pin in pins:
        pin_name = _text(pin.args[0]).strip()
        for timing in pin.get_groups("timing"):
            related = _text(timing.get_attribute("related_pin", "?")).strip()
            arc = f"cell {cell} pin {pin_name} from {related}"
            timing_type = _text(timing.get_attribute("timing_type", "combinational")).strip()
            if timing_type not in TABLES_BY_TYPE:
                raise HeaderError(f"{name}: {arc} timing_type {timing_type} not supported")
            for table_name in TABLES:
                count = len(timing.get_groups(table_name))
                if count == 0 and table_name in TABLES_BY_TYPE[timing_type]:
                    raise HeaderError(f"{name}: {arc} {table_name} missing")
                if count > 1:
                    raise HeaderError(f"{name}: {arc} {table_name} given {count} times")
            for table_group in timing.groups:
                if table_group.group_name not in TABLES:
                    continue
                table = f"{arc} {table_group.group_name}"
                slews = _index(table_group, "index_1", name, table + " ")
                loads = _index(table_group, "index_2", name, table + " ")
                if grid is None:
                    grid = (slews, loads, table)
                elif (slews, loads) != grid[:2]:
                    raise HeaderError(
                        f"{name}: cell {cell} index differs: {table} has {slews} x {loads}, "
                        f"{grid[2]} has {grid[0]} x {grid[1]}"
                    )
    if grid is None:
        raise HeaderError(f"{name}: cell {cell} has no timing tables")

    return CellFacts(
        name=cell,
        inputs=tuple(inputs),
        outputs=tuple(outputs),
        functions=functions,
        slews=grid[0],
        loads=grid[1],
    )


def read_cell(path: Path, cell: str) -> CellFacts:
    return _read_cell(Path(path), cell)


def _cell_file_group(path: Path, cell: str) -> Group:
    """The one cell group of one of our per-cell files, which hold no library group."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HeaderError(f"{path}: cannot read ({error})") from None
    library = _parse(path.name, "library (x) {\n" + text + "\n}\n", f"cell {cell}")
    groups = [group for group in library.get_groups("cell") if _text(group.args[0]).strip() == cell]
    if len(groups) != 1:
        raise HeaderError(f"{path.name}: {len(groups)} cell groups named {cell}, need one")
    return groups[0]


def read_grids(path: Path, cell: str) -> dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]]:
    """The index of every pin pair of one of our committed cell files; its states share it."""
    path = Path(path)
    name = path.name
    group = _cell_file_group(path, cell)

    grids: dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]] = {}
    where_first: dict[tuple[str, str], str] = {}
    for pin in group.get_groups("pin"):
        output = _text(pin.args[0]).strip()
        for timing in pin.get_groups("timing"):
            related = _text(_single(timing, "related_pin", name, f"cell {cell} pin {output} ")).strip()
            when = _text(timing.get_attribute("when", "")).strip() or "default"
            pair = (output, related)
            for table_name in TABLES:
                tables = timing.get_groups(table_name)
                where = f"cell {cell} pin {output} from {related} when {when} {table_name} "
                if len(tables) != 1:
                    raise HeaderError(f"{name}: {where}given {len(tables)} times, need one")
                grid = (_index(tables[0], "index_1", name, where), _index(tables[0], "index_2", name, where))
                if pair not in grids:
                    grids[pair], where_first[pair] = grid, where
                elif grid != grids[pair]:
                    raise HeaderError(f"{name}: {where}has another index than {where_first[pair]}")
    if not grids:
        raise HeaderError(f"{name}: cell {cell} has no timing tables")
    return grids


CHECK_PREFIX = "interval check:"


def read_check_line(path: Path) -> str:
    """The interval-check line that the second line of one of our cell files carries."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HeaderError(f"{path}: cannot read ({error})") from None
    line = lines[1].strip() if len(lines) > 1 else ""
    if not (line.startswith(f"/* {CHECK_PREFIX}") and line.endswith("*/")):
        raise HeaderError(f"{path}: the second line carries no interval check, so its grid was never "
                          f"checked; remove it and its build folder (make fresh-CELL) to characterise afresh")
    return line[2:-2].strip()


def library_cells(path: Path) -> tuple[str, ...]:
    """Names of the cells of a whole library, in file order."""
    return tuple(_scan(Path(path)).cells)


@dataclass(frozen=True)
class TimingGroup:
    output: str
    related: str
    when: str
    tables: dict[str, tuple[tuple[float, ...], tuple[float, ...], tuple[tuple[float, ...], ...]]]


def read_timing_groups(path: Path, cell: str) -> list[TimingGroup]:
    """Every timing group of one of our committed cell files, in file order, with its tables."""
    path = Path(path)
    name = path.name
    group = _cell_file_group(path, cell)

    found = []
    for pin in group.get_groups("pin"):
        output = _text(pin.args[0]).strip()
        for timing in pin.get_groups("timing"):
            related = _text(_single(timing, "related_pin", name, f"cell {cell} pin {output} ")).strip()
            when = _text(timing.get_attribute("when", "")).strip() or "default"
            tables = {}
            for table in timing.groups:
                if table.group_name not in TABLES:
                    continue
                where = f"cell {cell} pin {output} from {related} when {when} {table.group_name} "
                slews = _index(table, "index_1", name, where)
                loads = _index(table, "index_2", name, where)
                try:
                    rows = tuple(
                        tuple(_number(word) for word in _text(row).split(","))
                        for row in (table["values"] if isinstance(table["values"], list) else [table["values"]])
                    )
                except (ValueError, KeyError, TypeError):
                    raise HeaderError(f"{name}: {where}values garbled") from None
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise HeaderError(f"{name}: {where}values are not {len(slews)} by {len(loads)}")
                tables[table.group_name] = (slews, loads, rows)
            found.append(TimingGroup(output, related, when, tables))
    if not found:
        raise HeaderError(f"{name}: cell {cell} has no timing groups")
    return found


@dataclass(frozen=True)
class CellPins:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]


@lru_cache(maxsize=None)
def _read_pins(path: Path, cell: str) -> CellPins:
    inputs, outputs, functions = _pins(_library_cell_group(path, cell), path.name, cell)
    return CellPins(cell, tuple(inputs), tuple(outputs), functions)


def read_pins(path: Path, cell: str) -> CellPins:
    """Pins and functions of one cell of a whole library, whatever its tables' grids."""
    return _read_pins(Path(path), cell)
