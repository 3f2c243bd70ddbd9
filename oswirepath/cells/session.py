"""ngspice runs of the characteriser: one batch deck, or one process in pipe mode for a whole cell."""

from __future__ import annotations

import os
import resource
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .arcs import ArcState


class CharacterizeError(Exception):
    pass


@dataclass
class Stats:
    transients: int = 0
    grid_points: int = 0
    rounds: int = 0
    check_rounds: int = 0
    processes: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    states: dict[str, dict] = field(default_factory=dict)

    def charge_state(self, state: ArcState, cpu_seconds: float, transients: int) -> None:
        entry = self.states.setdefault(state_key(state), {"cpu_seconds": 0.0, "transients": 0})
        entry["cpu_seconds"] += cpu_seconds
        entry["transients"] += transients


def state_key(state: ArcState) -> str:
    return f"{state.pin}->{state.output} {state.when}".rstrip()


CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def process_cpu_seconds(stat: str, ticks: int = CLOCK_TICKS) -> float:
    """User plus system CPU seconds from the text of /proc/PID/stat."""
    # The command name is in parentheses and may hold blanks or ")", so the fields are counted
    # from its last ")": utime and stime are then the 12th and 13th.
    head, bracket, tail = stat.rpartition(")")
    fields = tail.split()
    if not bracket or not head.strip() or len(fields) < 13:
        raise CharacterizeError(f"unparsed /proc stat line: {stat!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise CharacterizeError(f"garbled CPU ticks in /proc stat line: {stat!r}") from None
    if user < 0 or system < 0:
        raise CharacterizeError(f"negative CPU ticks in /proc stat line: {stat!r}")
    return (user + system) / ticks


def _environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def _spice_folder(folder: Path, osdi: Path) -> Path:
    """A run folder whose .spiceinit loads the OSDI model, once ngspice is known to be there."""
    if shutil.which("ngspice") is None:
        raise CharacterizeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    return folder


def run_ngspice(deck: str, folder: Path, name: str, osdi: Path, stats: Stats | None = None) -> str:
    """Run one deck in batch mode in its own folder and return what it printed."""
    folder = _spice_folder(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, env=_environment())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(output)
    if stats is not None:
        stats.processes += 1
        stats.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        stats.wall_seconds += time.monotonic() - start
    if proc.returncode != 0 or "@ end" not in output:
        raise CharacterizeError(f"ngspice failed on {folder / path.name} (exit {proc.returncode}); "
                                f"see {folder / (name + '.log')}")
    return output


class SpiceSession:
    """One ngspice process in pipe mode, kept for a whole cell so that the models load once.

    Each round is a block of commands ending in an echo of its own end marker; the round's output
    is everything printed up to that marker. The commands and the output of each round are kept
    in the folder as NAME.cmd and NAME.log.
    """

    CIRCUIT = "circuit.sp"

    def __init__(self, circuit: str, folder: Path, osdi: Path, stats: Stats | None = None):
        self.folder = _spice_folder(folder, osdi)
        (self.folder / self.CIRCUIT).write_text(circuit)
        self.stats = stats
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.start = time.monotonic()
        self.proc = subprocess.Popen(["ngspice", "-p", self.CIRCUIT], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     env=_environment())
        self.closed = False
        if stats is not None:
            stats.processes += 1

    def _write(self, text: str) -> None:
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except (BrokenPipeError, ValueError, OSError):
            # ngspice has gone; the reader meets the end of its output and says so
            pass

    def run(self, commands: str, name: str) -> str:
        """Feed one round of commands and return what ngspice printed for it."""
        if self.closed:
            raise CharacterizeError(f"ngspice session in {self.folder} is closed, cannot run {name}")
        marker = f"@ end {name}"
        (self.folder / f"{name}.cmd").write_text(commands)
        # The commands go in from a thread, because ngspice prints while it reads and both pipes
        # would fill if one side waited for the other.
        writer = threading.Thread(target=self._write, args=(commands + f'echo "{marker}"\n',), daemon=True)
        writer.start()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                break
            lines.append(line)
            if line.rstrip("\n") == marker:
                break
        writer.join()
        output = "".join(lines)
        (self.folder / f"{name}.log").write_text(output)
        if not lines or lines[-1].rstrip("\n") != marker:
            code = self.proc.wait()
            self.closed = True
            self._account()
            raise CharacterizeError(f"ngspice stopped during {name} in {self.folder} (exit {code}); "
                                    f"see {self.folder / (name + '.log')}")
        return output

    def cpu_seconds(self) -> float:
        """CPU seconds the ngspice process itself has used so far."""
        path = Path(f"/proc/{self.proc.pid}/stat")
        try:
            text = path.read_text()
        except OSError as error:
            raise CharacterizeError(f"cannot read the CPU time of ngspice in {self.folder} ({error})") from None
        return process_cpu_seconds(text)

    def _account(self) -> None:
        if self.stats is None:
            return
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.stats.cpu_seconds += ((after.ru_utime - self.before.ru_utime)
                                   + (after.ru_stime - self.before.ru_stime))
        self.stats.wall_seconds += time.monotonic() - self.start

    def kill(self) -> None:
        """Stop ngspice after a failure elsewhere, keeping that failure as the one reported."""
        if self.closed:
            return
        self.closed = True
        self.proc.kill()
        self.proc.wait()
        self._account()

    def close(self) -> None:
        """Quit ngspice; an exit other than 0 after quit fails."""
        if self.closed:
            return
        self.closed = True
        self._write("quit\n")
        try:
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.proc.stdout.read()
        code = self.proc.wait()
        self._account()
        with open(self.folder / "quit.log", "w") as log:
            log.write(rest)
        if code != 0:
            raise CharacterizeError(f"ngspice in {self.folder} exited {code} on quit; see {self.folder / 'quit.log'}")


# What ngspice prints where a piped command did not take.
SKIPPED_COMMAND = ("skipped", "no such command", "not found, command")
