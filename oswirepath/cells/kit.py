"""Where the ASAP7 kit keeps the files the flow reads."""

from __future__ import annotations

import math
import os
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

FLAVOURS = ("R", "L", "SL")
THRESHOLD = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = ("TT", "FF", "SS")
PATH_CELLS = ("INVx1", "NAND2xp33", "AOI22xp33", "MAJIxp5", "XOR2xp5", "FAx1", "BUFx8")
LIBERTY_GROUP = {
    "INVx1": "INVBUF",
    "BUFx8": "INVBUF",
    "NAND2xp33": "SIMPLE",
    "MAJIxp5": "SIMPLE",
    "XOR2xp5": "SIMPLE",
    "FAx1": "SIMPLE",
    "AOI22xp33": "AO",
}

KITS = ("asap7",)
_CELL_NAME = re.compile(r"(\w+?)_ASAP7_75t_(R|L|SL)")


class KitError(Exception):
    pass


def _check_flavour(flavour: str) -> None:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}, expected one of {', '.join(FLAVOURS)}")


def _check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


def cell_name(base: str, flavour: str) -> str:
    if base not in PATH_CELLS:
        raise KitError(f"{base!r} is not a path cell")
    _check_flavour(flavour)
    return f"{base}_ASAP7_75t_{flavour}"


def split_cell_name(cell: str) -> tuple[str, str]:
    match = _CELL_NAME.fullmatch(cell)
    if match is None or match.group(1) not in PATH_CELLS:
        raise KitError(f"{cell!r} is not a path cell name")
    return match.group(1), match.group(2)


@dataclass(frozen=True)
class Kit:
    name: str
    flow_home: Path
    pdk_root: Path

    @property
    def platform(self) -> Path:
        return self.flow_home / "platforms" / "asap7"

    def liberty(self, cell: str, corner: str = "TT") -> Path:
        base, flavour = split_cell_name(cell)
        _check_corner(corner)
        folder = self.platform / "lib" / "NLDM"
        pattern = f"asap7sc7p5t_{LIBERTY_GROUP[base]}_{THRESHOLD[flavour]}_{corner}_nldm_*.lib.gz"
        matches = sorted(folder.glob(pattern))
        if len(matches) != 1:
            found = ", ".join(path.name for path in matches) or "none"
            raise KitError(
                f"FLOW_HOME: {folder / pattern} must match one file for {cell}, found {found}"
            )
        return matches[0]

    def netlist(self, flavour: str) -> Path:
        _check_flavour(flavour)
        return self.pdk_root / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"

    def lef(self, flavour: str) -> Path:
        _check_flavour(flavour)
        return self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"

    def models(self, corner: str = "TT") -> Path:
        _check_corner(corner)
        return self.pdk_root / "asap7" / "models" / "ngspice" / f"7nm_{corner}.pm"

    @property
    def osdi(self) -> Path:
        return self.pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

    @property
    def setrc(self) -> Path:
        return self.platform / "setRC.tcl"


def _variable(environ: Mapping[str, str], variable: str) -> Path:
    value = environ.get(variable, "")
    if not value.strip():
        raise KitError(f"{variable} is not set")
    return Path(value)


def find_kit(name: str = "asap7", environ: Mapping[str, str] | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, known kits: {', '.join(KITS)}")
    if environ is None:
        environ = os.environ
    kit = Kit(name, _variable(environ, "FLOW_HOME"), _variable(environ, "PDK_ROOT"))

    # liberty globs raise on their own
    for flavour in FLAVOURS:
        for base in PATH_CELLS:
            kit.liberty(cell_name(base, flavour))

    needed: list[tuple[str, Path]] = []
    needed += [("PDK_ROOT", kit.netlist(flavour)) for flavour in FLAVOURS]
    needed += [("PDK_ROOT", kit.models()), ("PDK_ROOT", kit.osdi)]
    needed += [("FLOW_HOME", kit.setrc)]
    needed += [("FLOW_HOME", kit.lef(flavour)) for flavour in FLAVOURS]
    for variable, path in needed:
        if not path.is_file():
            raise KitError(f"{variable}: {path} missing")
    return kit


def cell_area(lef: Path, cell: str) -> float:
    try:
        text = Path(lef).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{lef}: cannot read ({error})") from None

    # macro body
    body: list[str] | None = None
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if body is None:
            if len(words) >= 2 and words[0] == "MACRO" and words[1] == cell:
                body = []
            continue
        if words == ["END", cell]:
            break
        body.append(" ".join(words))
    else:
        if body is None:
            raise KitError(f"{lef}: MACRO {cell} missing")
        raise KitError(f"{lef}: MACRO {cell} has no END {cell}")

    sizes = [
        statement.split()
        for statement in " ".join(body).split(";")
        if statement.split()[:1] == ["SIZE"]
    ]
    if not sizes:
        raise KitError(f"{lef}: MACRO {cell} SIZE missing")
    if len(sizes) > 1:
        raise KitError(f"{lef}: MACRO {cell} has {len(sizes)} SIZE statements")
    words = sizes[0]
    try:
        if len(words) != 4 or words[2] != "BY":
            raise ValueError
        width, height = float(words[1]), float(words[3])
        if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
            raise ValueError
    except ValueError:
        raise KitError(f"{lef}: MACRO {cell} SIZE garbled: {' '.join(words)!r}") from None

    # Round off the float noise of the product so the area reads as the kit's LEF grid gives it.
    return round(width * height, 9)
