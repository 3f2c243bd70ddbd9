"""Flat ngspice subcircuits of the kit's extracted cell netlists."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[list[str]] = field(default_factory=list)


def _logical_lines(text: str):
    """Yield (line number, text) with continuations joined and comments removed."""
    current = None
    start = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line.strip(), number
    if current is not None:
        yield start, current


def read_subckts(text: str, wanted: set[str] | None = None) -> dict[str, Subckt]:
    """Read every subcircuit, or only those whose name is in `wanted` and what they call."""
    subckts: dict[str, Subckt] = {}
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(words)
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line[:60]}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts


def extract_cell_text(text: str, cell: str) -> str:
    """Cut a cell and the parasitic subcircuits it calls out of a whole kit netlist."""
    marker = f"PM_{cell}%"
    keep = []
    lines = text.splitlines()
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            inside = name == cell or name.startswith(marker)
        if inside:
            keep.append(line)
        if lower.startswith(".ends"):
            inside = False
    if not any(line.lower().startswith(".subckt " + cell.lower() + " ") for line in keep):
        raise NetlistError(f"cell {cell} not found in the kit netlist")
    return "\n".join(keep) + "\n"


@dataclass
class FlatCell:
    name: str
    ports: list[str]
    devices: list[str]
    resistors: list[str]
    capacitors: list[str]

    def text(self, source: str) -> str:
        head = [f"* flat {self.name}, written by oswirepath.cells.netlist from {source}",
                f".subckt {self.name} {' '.join(self.ports)}"]
        body = self.devices + self.resistors + self.capacitors
        return "\n".join(head + body + [".ends", ""])


def _value(word: str) -> float:
    return parse_number(word)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def parse_number(word: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", word.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {word!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


def flatten(subckts: dict[str, Subckt], cell: str) -> FlatCell:
    """Inline every parasitic subcircuit of `cell` and rewrite devices for ngspice's OSDI models."""
    if cell not in subckts:
        raise NetlistError(f"cell {cell} not found")
    top = subckts[cell]
    ports = top.ports
    canonical = {port.lower(): port for port in ports}

    def top_node(node: str) -> str:
        return canonical.get(node.lower(), node)

    devices, resistors, capacitors = [], [], []
    names: set[str] = set()

    def add(bucket, name, rest):
        if name.lower() in names:
            raise NetlistError(f"{cell}: element {name} twice after flattening")
        names.add(name.lower())
        bucket.append(" ".join([name] + rest))

    for words in top.lines:
        kind = words[0][0].lower()
        if kind == "m":
            drain, gate, source, bulk, model = (top_node(w) for w in words[1:6])
            params = [w for w in words[6:] if not w.lower().startswith("w=")]
            add(devices, "N" + words[0], [drain, gate, source, bulk, model.lower()] + params)
        elif kind == "c":
            add(capacitors, words[0], [top_node(words[1]), top_node(words[2]), words[3]])
        elif kind == "r":
            add(resistors, words[0], [top_node(words[1]), top_node(words[2]), words[3]])
        elif kind == "x":
            child_name = words[-1]
            if child_name not in subckts:
                raise NetlistError(f"{cell}: {words[0]} calls unknown subcircuit {child_name}")
            child = subckts[child_name]
            actual = [top_node(w) for w in words[1:-1]]
            if len(actual) != len(child.ports):
                raise NetlistError(f"{cell}: {words[0]} has {len(actual)} nodes, {child_name} has {len(child.ports)}")
            tag = child_name.split("%", 1)[1]
            mapping = dict(zip(child.ports, actual))

            def child_node(node: str) -> str:
                return mapping.get(node, f"p{tag}_{node}")

            for element in child.lines:
                kind_child = element[0][0].lower()
                if kind_child not in "rc":
                    raise NetlistError(f"{child_name}: unexpected element {element[0]}")
                bucket = resistors if kind_child == "r" else capacitors
                # The separator keeps an inlined element off the cell's own names (pin C gives
                # c_C_1, which ngspice would otherwise read as the coupling capacitor cc_1).
                add(bucket, f"{kind_child}_{tag}_{element[0][1:]}",
                    [child_node(element[1]), child_node(element[2]), element[3]])
        else:
            raise NetlistError(f"{cell}: unexpected element {words[0]}")
    return FlatCell(cell, ports, devices, resistors, capacitors)


# FAx1 carries a 2 nm stub of 1e-5 ohm (r16 of its net 7 and r19 of net 8, in every flavour); the
# next smallest resistor in the kit is 0.031 ohm.
STUB_OHMS = 1e-3


def short_stubs(flat: FlatCell, floor: float = STUB_OHMS) -> tuple[FlatCell, list[str]]:
    """The cell with every resistor under `floor` ohms replaced by a short, and the names removed.

    The far node of each stub is renamed to its near node, or to the port where one end is a port.
    A capacitor left with both ends on one node holds no charge and goes as well.
    """
    ports = set(flat.ports)
    joined: dict[str, str] = {}

    def root(node: str) -> str:
        while node in joined:
            node = joined[node]
        return node

    removed = []
    for line in flat.resistors:
        name, first, second, value = line.split()
        if parse_number(value) >= floor:
            continue
        near, far = root(first), root(second)
        if far in ports:
            near, far = far, near
        if far in ports:
            raise NetlistError(f"{flat.name}: resistor {name} of {value} ohm joins ports {near} and {far}")
        if near != far:
            joined[far] = near
        removed.append(name)
    if not removed:
        return flat, []

    def rewrite(lines: list[str], nodes: int) -> list[str]:
        kept = []
        for line in lines:
            words = line.split()
            if words[0] in removed:
                continue
            words[1:1 + nodes] = [root(node) for node in words[1:1 + nodes]]
            if nodes == 2 and words[1] == words[2]:
                removed.append(words[0])
                continue
            kept.append(" ".join(words))
        return kept

    shorted = FlatCell(flat.name, flat.ports, rewrite(flat.devices, 4), rewrite(flat.resistors, 2),
                       rewrite(flat.capacitors, 2))
    return shorted, removed


def summary(flat_or_subckts, cell: str | None = None) -> dict:
    """Counts and totals: devices, fins, resistors and ohms, capacitors and farads."""
    if isinstance(flat_or_subckts, FlatCell):
        lines = [line.split() for line in flat_or_subckts.devices + flat_or_subckts.resistors
                 + flat_or_subckts.capacitors]
    else:
        lines = []
        top = flat_or_subckts[cell]
        for words in top.lines:
            if words[0][0].lower() == "x":
                lines.extend(flat_or_subckts[words[-1]].lines)
            else:
                lines.append(words)
    result = {"devices": 0, "fins": 0, "resistors": 0, "ohms": 0.0, "capacitors": 0, "farads": 0.0}
    for words in lines:
        kind = words[0][0].lower()
        if kind in "mn":
            result["devices"] += 1
            for word in words:
                if word.lower().startswith("nfin="):
                    result["fins"] += int(float(word.split("=")[1]))
        elif kind == "r":
            result["resistors"] += 1
            result["ohms"] += _value(words[3])
        elif kind == "c":
            result["capacitors"] += 1
            result["farads"] += _value(words[3])
    return result


def flat_cell(kit_netlist: Path, cell: str) -> FlatCell:
    return _flat_from_text(Path(kit_netlist).read_text(), cell, Path(kit_netlist))


def _flat_from_text(text: str, cell: str, source: Path) -> FlatCell:
    try:
        return flatten(read_subckts(extract_cell_text(text, cell)), cell)
    except NetlistError as error:
        raise NetlistError(f"{source}: {error}") from None


def simulated_cell(kit_netlist: Path, cell: str) -> tuple[FlatCell, list[str]]:
    """The flat cell that every deck simulates, and the stubs taken out of it.

    FAx1's 10 micro-ohm stubs go in as shorts. Through 1e5 S one rounding step of a node near
    0.65 V is some 10 pA, over ngspice's 1 pA current tolerance, so FAx1 R with A and B low and CI
    high never settled its operating point and fell back to a transient one of 17,000 iterations.
    """
    return short_stubs(flat_cell(kit_netlist, cell))


def write_flat(kit_netlist: Path, cells: list[str], out: Path) -> Path:
    """Write one file holding the flat subcircuit of every cell named, as the characteriser simulated it."""
    parts = [f"* flat cells written by oswirepath.cells.netlist from {Path(kit_netlist).name}"]
    for cell in cells:
        flat, _ = simulated_cell(kit_netlist, cell)
        parts.append(flat.text(Path(kit_netlist).name))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out
