"""A small design mapped by Yosys onto one flavour library, proved equivalent and timed in OpenSTA."""

from __future__ import annotations

import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .characterize import _environment_template

TIMEOUT_S = 120
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"

_PROBLEM = re.compile(r"(Warning|Error|ERROR)\b")
_INSTANCE = re.compile(r"^\s+(\S+)\s+(\S+)\s*\($")
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)")
_ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$")


class MappingError(Exception):
    pass


class ToolWarning(MappingError):
    """A tool ended normally but printed warnings or errors."""

    def __init__(self, message: str, problems: list[str]):
        super().__init__(message)
        self.problems = problems


@dataclass(frozen=True)
class WorstPath:
    startpoint: str
    endpoint: str
    arrival_ps: float
    report: str


def render(template: str, path: Path, **values) -> Path:
    path.write_text(_environment_template().get_template(template).render(**values))
    return path


def _problems(text: str) -> list[str]:
    lines = (line.strip() for line in text.splitlines() if _PROBLEM.match(line) or "Assertion" in line)
    return list(dict.fromkeys(lines))


def run_tool(tool: str, arguments: list[str], folder: Path, name: str) -> str:
    """Run one tool in the folder, keep its output as NAME.log and fail on any warning or error."""
    if shutil.which(tool) is None:
        raise MappingError(f"{tool} is not on PATH")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run([tool, *arguments], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{tool} {name} ran longer than {TIMEOUT_S} s in {folder}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = _problems(text)
    if done.returncode != 0:
        reason = "; ".join(problems) or (text.strip().splitlines() or ["no output"])[-1]
        raise MappingError(f"{tool} {name} failed with status {done.returncode}: {reason} (see {log})")
    if problems:
        raise ToolWarning(f"{tool} {name} printed: {'; '.join(problems)} (see {log})", problems)
    return text


def map_design(rtl: Path, top: str, liberty: Path, folder: Path) -> Path:
    """Synthesise the RTL and map it with ABC onto the library; return the mapped netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    script = render("yosys_map.ys", folder / "map.ys", rtl=Path(rtl).resolve(), top=top,
                     liberty=Path(liberty).resolve(), netlist=netlist.resolve())
    run_tool("yosys", ["-s", script.name], folder, "map")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist}")
    return netlist


def prove_equivalent(rtl: Path, top: str, netlist: Path, liberty: Path, folder: Path) -> None:
    """Prove the mapped netlist equal to the RTL, with the cell logic read from the library's functions."""
    folder.mkdir(parents=True, exist_ok=True)
    name = f"equiv_{Path(liberty).stem}"
    script = render("yosys_equiv.ys", folder / f"{name}.ys", rtl=Path(rtl).resolve(), top=top,
                     liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve())
    text = run_tool("yosys", ["-s", script.name], folder, name)
    if PROOF_PASSED not in text:
        raise MappingError(f"yosys {name} ended without a passed proof (see {folder / name}.log)")


def instances(netlist: Path) -> Counter[str]:
    """Count the instances of each cell in a netlist written by Yosys."""
    return Counter(match.group(1) for line in Path(netlist).read_text().splitlines()
                   if (match := _INSTANCE.match(line)))


def worst_path(liberty: Path, netlist: Path, top: str, folder: Path, transition_ps: float = 20.0,
               load_ff: float = 2.0, period_ps: float = 1000.0) -> WorstPath:
    """Time the mapped netlist in OpenSTA against a virtual clock and read back its worst path."""
    folder.mkdir(parents=True, exist_ok=True)
    script = render("sta_worst_path.tcl", folder / "timing.tcl", liberty=Path(liberty).resolve(),
                     netlist=Path(netlist).resolve(), top=top, transition_ps=transition_ps, load_ff=load_ff,
                     period_ps=period_ps)
    report = run_tool("sta", ["-no_init", "-no_splash", "-exit", script.name], folder, "timing")

    points, arrival = {}, None
    for line in report.splitlines():
        if match := _POINT.match(line):
            points[match.group(1)] = match.group(2)
        elif arrival is None and (match := _ARRIVAL.match(line)):
            try:
                arrival = float(match.group(1))
            except ValueError:
                raise MappingError(f"sta printed an unreadable arrival: {line.strip()!r}") from None
    if arrival is None or set(points) != {"Startpoint", "Endpoint"}:
        raise MappingError(f"sta reported no complete path (see {folder / 'timing.log'})")
    return WorstPath(points["Startpoint"], points["Endpoint"], arrival, report)
