"""Timing of path designs at one scenario: SPEF, OpenSTA stage tables, SDF round trip and their pending rows."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pandas as pd

from ..cells import kit as kitmod
from ..cells.header import HeaderError
from ..tools import PendingError, pending_rows
from . import designs as designmod
from . import sta as stamod
from .designs import DesignError, flavour_library
from .spef import write_spef
from .sta import Timing, TimingError
from .wires import WireError, WireRC, read_rc, scenario

# the last digit of a gap written with three decimals
GAP_DIGITS_PS = 0.0005

_GAP = re.compile(r"\bworst gap ([0-9]+(?:\.[0-9]+)?) ps\b")
STAGE_REASON = ("OpenSTA 3.1.0 report_dcalc prints the table at Ceff = C1 for a metal 1 driver whose pi model has "
                "C2 = 0, while the timing graph holds a smaller delay")


def time_one(path: Path, scenario_name: str, libraries: Path, cells: Path, out: Path,
             rc: WireRC) -> tuple[Timing, list[str]]:
    """Time one design; return its timing and what its SDF round trip got wrong."""
    design = designmod.read_design(path, lambda flavour: flavour_library(libraries, flavour))
    library = flavour_library(libraries, design.flavour)
    folder = Path(out) / scenario_name / design.name
    # a failed run must not leave the tables of an earlier one beside its new files
    shutil.rmtree(folder, ignore_errors=True)
    files = designmod.write_design_files(design, library, folder)
    spef = write_spef(folder / f"{design.name}.spef", design.name, designmod.read_wire_plan(files["wires"]), rc,
                      scenario(scenario_name))
    timing = stamod.time_design(design, library, files["verilog"], files["sdc"], spef, folder, cells)
    pd.DataFrame([row.__dict__ for row in timing.rows]).to_csv(folder / "stages.csv", index=False)

    # the written SDF gives the launch stage's delay, and read back it gives the path arrival
    sdf_misses = []
    launch = timing.rows[0]
    iopath = stamod.sdf_iopath_ps(timing.sdf.read_text(), launch.instance, launch.input, launch.output, launch.edge)
    if abs(iopath - launch.gate_ps) > stamod.MATCH_PS:
        sdf_misses.append(f"IOPATH of {launch.instance} is {iopath:.4f} ps, STA used {launch.gate_ps:.4f} ps")
    try:
        arrival = stamod.read_back_sdf(timing, library, files["verilog"], files["sdc"])
        if abs(arrival - timing.arrival_ps) > stamod.SUM_PS:
            sdf_misses.append(f"arrival read back {arrival:.4f} ps, STA gave {timing.arrival_ps:.4f} ps")
    except stamod.SdfWarning as warning:
        sdf_misses.append(str(warning))
    return timing, sdf_misses


def stage_key(scenario_name: str, design: str) -> str:
    return f"stages:{scenario_name}/{design}"


def listed_gaps(rows: dict[str, str], scenario_name: str) -> dict[str, float]:
    """The designs listed with report_dcalc gaps at one scenario, each with the worst gap its row gives."""
    prefix = stage_key(scenario_name, "")
    gaps = {}
    for key, reason in rows.items():
        if not key.startswith(prefix):
            continue
        found = _GAP.findall(reason)
        if len(found) != 1:
            raise PendingError(f"{key}: the reason must give the design's 'worst gap N ps' once")
        gaps[key[len(prefix):]] = float(found[0])
    return gaps


def zero_c2_gap(timing: Timing) -> float | None:
    """The worst report_dcalc gap of the design's stages whose pi model has C2 = 0, if any."""
    gaps = [miss.gap_ps for miss in timing.problems if miss.zero_c2]
    return max(gaps) if gaps else None


def judge_stages(timing: Timing, scenario_name: str, gaps: dict[str, float], pending: Path) -> list[str]:
    """What is wrong with one design's stage misses against the pending rows of its scenario."""
    name = timing.design.name
    key = stage_key(scenario_name, name)
    failures = [f"{name}: {miss}, where no gap is allowed" for miss in timing.problems if not miss.zero_c2]
    worst = zero_c2_gap(timing)
    if worst is not None:
        # the row records the gap as measured, so a drift either way shows
        if name not in gaps:
            failures.append(f"{name}: report_dcalc is {worst:.3f} ps off the graph where C2 = 0 and {pending} "
                            f"has no row {key}")
        elif abs(worst - gaps[name]) > GAP_DIGITS_PS:
            failures.append(f"{name}: report_dcalc is {worst:.3f} ps off the graph where C2 = 0, {key} in "
                            f"{pending} gives {gaps[name]:.3f} ps")
    elif name in gaps and not timing.problems:
        failures.append(f"{name}: every report_dcalc block agrees with the graph, drop {key} from {pending}")
    return failures


def time_designs(paths: list[str], scenario_name: str, libraries: Path, cells: Path, out: Path,
                 pending: Path, kit_name: str, complete: bool = False) -> list[str]:
    """Time each design, print its stage table, and return every failure.

    A complete run times every design that the scenario's stage rows may name, so a row for a
    design it did not time is stale.
    """
    rc = read_rc(kitmod.find_kit(kit_name).setrc)
    rows = pending_rows(pending)
    gaps = listed_gaps(rows, scenario_name)
    failed, sdf_misses, stage_misses, rows_found = [], {}, {}, {}
    timed = set()
    for number, path in enumerate(paths, 1):
        print(f"[{number}/{len(paths)}] {path} at {scenario_name}", flush=True)
        try:
            timing, misses = time_one(Path(path), scenario_name, libraries, cells, out, rc)
        except (DesignError, TimingError, WireError, HeaderError) as error:
            print(f"  failed: {error}", flush=True)
            failed.append(f"{path} ({error})")
            timed.add(Path(path).stem)
            continue
        print(stamod.format_table(timing), flush=True)
        name = timing.design.name
        timed.add(name)
        if timing.problems:
            stage_misses[name] = max(miss.gap_ps for miss in timing.problems)
            if zero_c2_gap(timing) is not None:
                rows_found[name] = zero_c2_gap(timing)
            print(f"  {len(timing.problems)} of {len(timing.rows)} stages off report_dcalc, worst "
                  f"{stage_misses[name]:.3f} ps", flush=True)
        failed += judge_stages(timing, scenario_name, gaps, pending)
        for miss in misses:
            print(f"  SDF: {miss}", flush=True)
        if misses:
            sdf_misses[name] = misses
        print(flush=True)

    if sdf_misses and "formats:sdf" not in rows:
        failed.append(f"SDF round trip missed in {len(sdf_misses)} designs and formats:sdf is not in {pending}")
    if not sdf_misses and "formats:sdf" in rows and paths and not failed:
        failed.append(f"every SDF round trip passed, drop formats:sdf from {pending}")
    if complete:
        failed += [f"{stage_key(scenario_name, name)} in {pending} names a design this run did not time"
                   for name in sorted(set(gaps) - timed)]
    if stage_misses:
        listing = ", ".join(f"{name} ({worst:.3f})" for name, worst in stage_misses.items())
        print(f"designs off report_dcalc, worst gap in ps: {listing}", flush=True)
    if rows_found:
        print("rows these gaps need in signoff/pending:", flush=True)
        for name, worst in rows_found.items():
            print(f"{stage_key(scenario_name, name)}   {STAGE_REASON}; worst gap {worst:.3f} ps", flush=True)
    print(f"timed {len(paths)} designs at {scenario_name}: {len(failed)} failures, "
          f"{len(stage_misses)} off report_dcalc, SDF round trip missed in {len(sdf_misses)}", flush=True)
    return failed
