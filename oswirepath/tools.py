"""Templates and the runner of Yosys and OpenSTA, shared by the cell and the path side."""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
TIMEOUT_S = 120

_PROBLEM = re.compile(r"(Warning|Error|ERROR)\b")


class ToolError(Exception):
    pass


class PendingError(Exception):
    pass


def pending_rows(path: Path) -> dict[str, str]:
    """Each row of a pending list, its key and its reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read ({error})") from None
    rows = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def finite_number(text: str, where: str, error=ValueError) -> float:
    """A finite number read from a tool's output; anything else raises the caller's error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not a finite number")
    return value


class ToolWarning(ToolError):
    """A tool ended normally but printed warnings or errors."""

    def __init__(self, message: str, problems: list[str]):
        super().__init__(message)
        self.problems = problems


def templates() -> jinja2.Environment:
    """Deck and script templates; an undefined name is an error."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True)


def render(template: str, path: Path, **values) -> Path:
    path.write_text(templates().get_template(template).render(**values))
    return path


def _problems(text: str) -> list[str]:
    lines = (line.strip() for line in text.splitlines() if _PROBLEM.match(line) or "Assertion" in line)
    return list(dict.fromkeys(lines))


def run_tool(tool: str, arguments: list[str], folder: Path, name: str) -> str:
    """Run one tool in the folder, keep its output as NAME.log and fail on any warning or error."""
    if shutil.which(tool) is None:
        raise ToolError(f"{tool} is not on PATH")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run([tool, *arguments], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{tool} {name} ran longer than {TIMEOUT_S} s in {folder}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = _problems(text)
    if done.returncode != 0:
        reason = "; ".join(problems) or (text.strip().splitlines() or ["no output"])[-1]
        raise ToolError(f"{tool} {name} failed with status {done.returncode}: {reason} (see {log})")
    if problems:
        raise ToolWarning(f"{tool} {name} printed: {'; '.join(problems)} (see {log})", problems)
    return text
