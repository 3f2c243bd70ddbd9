"""Command line of the flow; make calls one subcommand per target."""

from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

import pandas as pd

from .cells import kit as kitmod
from .cells.arcs import loaded_with
from .cells.characterize import (CharacterizeError, Characterizer, Setup, count_cap, loads_follow_rule, select_pairs,
                                  write_results)
from .cells.header import CHECK_PREFIX, HeaderError, read_cell, read_check_line, read_grids, read_header
from .cells.liberty import LibertyError, cell_text, header_text, refigure, splice_pairs, splice_pins, templates_of
from .cells.measure import pincap_columns
from .cells import pincap as pincapmod
from .cells import pinstudy
from .cells.netlist import STUB_OHMS, NetlistError, simulated_cell, write_flat
from .cells.tables import TableError, starting_grid
from .paths import designs as designmod
from .paths import correlate
from .paths import report as path_report
from .paths import timing as path_timing
from .paths.designs import DesignError, flavour_library
from .paths.spefcheck import SpefCheckError, run_bench
from .paths.sta import TimingError
from .paths.wires import SCENARIOS, WireError, read_rc
from .study import boundary, boundary_report, crossing, elmore
from .tools import PendingError, pending_rows


MEASURE_COLUMNS = ("output", "pin", "when", "sdf_cond", "sense", "slew_ps", "load_ff",
                   "cell_rise", "cell_fall", "rise_transition", "fall_transition")
PINCAP_COLUMNS = ("pin", "when", *pincap_columns())


def read_measures(folder: Path) -> tuple[pd.DataFrame, pd.DataFrame]:
    # An arc with no side inputs has an empty when, which pandas would read as NaN.
    frames = []
    for name, columns in (("measure.csv", MEASURE_COLUMNS), ("pincap.csv", PINCAP_COLUMNS)):
        path = folder / name
        try:
            frame = pd.read_csv(path, keep_default_na=False, dtype={"when": str, "sdf_cond": str})
        except (FileNotFoundError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
            raise LibertyError(f"{path}: cannot be read ({error})") from None
        lacking = [column for column in columns if column not in frame.columns]
        if lacking or frame.empty:
            raise LibertyError(f"{path}: no rows or missing columns {lacking}")
        frames.append(frame)
    return frames[0], frames[1]


INTERVAL_COLUMNS = ("output", "pin", "when", "quantity", "slew_ps", "load_ff", "table_ps", "ngspice_ps",
                    "error_ps", "ratio", "final")


def interval_misses(folder: Path) -> list[str]:
    """The final interval-check figures that miss the bound, one line each."""
    path = folder / "interval.csv"
    try:
        frame = pd.read_csv(path, keep_default_na=False, dtype={"when": str})
    except (FileNotFoundError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    lacking = [column for column in INTERVAL_COLUMNS if column not in frame.columns]
    if lacking:
        raise LibertyError(f"{path}: missing columns {lacking}")
    if frame.empty:
        return []
    try:
        ratio = pd.to_numeric(frame["ratio"], errors="raise")
        final = frame["final"].map({"True": True, "False": False, True: True, False: False})
        if final.isna().any() or ratio.isna().any():
            raise ValueError("a ratio or final flag is empty or garbled")
    except ValueError as error:
        raise LibertyError(f"{path}: garbled ({error})") from None
    lines = []
    for row, over in zip(frame[final & (ratio > 1.0)].itertuples(index=False), ratio[final & (ratio > 1.0)]):
        when = row.when or "no side inputs"
        lines.append(f"{row.quantity} {row.pin}->{row.output} when {when} at slew {row.slew_ps} ps "
                     f"load {row.load_ff} fF: table {float(row.table_ps):.4g} ps, ngspice "
                     f"{float(row.ngspice_ps):.4g} ps, {over:.3f} times the bound")
    return lines


def command_netlist(args):
    kit = kitmod.find_kit(args.kit)
    cells = [kitmod.cell_name(base, args.flavour) for base in kitmod.PATH_CELLS]
    write_flat(kit.netlist(args.flavour), cells, Path(args.out))


def command_characterize(args):
    kit = kitmod.find_kit(args.kit)
    base, flavour = kitmod.split_cell_name(args.cell)
    liberty = kit.liberty(args.cell)
    header = read_header(liberty)
    facts = read_cell(liberty, args.cell)
    grid = starting_grid(facts.slews, facts.loads, base)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    flat, shorted = simulated_cell(kit.netlist(flavour), args.cell)
    if shorted:
        print(f"{args.cell}: {', '.join(shorted)} removed, stubs under {STUB_OHMS:g} ohm simulated as shorts",
              flush=True)
    netlist = folder / "cell.sp"
    netlist.write_text(flat.text(kit.netlist(flavour).name))

    # A committed cell keeps its grid and skips the interval check.
    if args.pins_only and not args.grid:
        raise CharacterizeError(f"{args.cell}: a pin run alone takes the committed grid, so --pins-only needs --grid")
    if args.check and (args.pins_only or args.grid_only or not args.grid):
        raise CharacterizeError(f"{args.cell}: --check checks a committed grid (--grid), so it takes neither "
                                f"--pins-only nor --grid-only")
    grids = read_grids(Path(args.grid), args.cell) if args.grid else {}
    committed_check = read_check_line(Path(args.grid)) if args.grid else None
    states = []
    if args.pairs:
        grids, states = select_pairs(args.cell, facts, grids, args.pairs, args.grid)
    setup = Setup(cell=args.cell, ports=flat.ports, facts=facts, header=header, slews=grid[0], loads=grid[1],
                  models=kit.models(), osdi=kit.osdi, netlist=netlist.resolve(), grids=grids,
                  states=states, check=(not grids or args.check) and not args.grid_only,
                  pins_only=args.pins_only)
    characterizer = Characterizer(setup, folder / "run")
    source = f"the committed grid of {args.grid}" if grids else f"{len(grid[0])} x {len(grid[1])} points"
    print(f"{args.cell}: {len(setup.states)} arc states, {source}", flush=True)
    measures, pincaps = characterizer.run()
    write_results(folder, characterizer, measures, pincaps, committed_check, grid_only=args.grid_only)
    stats = characterizer.stats
    print(f"{args.cell}: {stats.transients} transients ({stats.grid_points} grid points) in {stats.rounds} "
          f"rounds, {stats.cpu_seconds:.1f} CPU s", flush=True)


def read_check(folder: Path) -> str:
    path = folder / "stats.json"
    try:
        line = json.loads(path.read_text()).get("interval_check")
    except (OSError, json.JSONDecodeError, AttributeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from None
    if not isinstance(line, str) or not line.startswith(CHECK_PREFIX):
        raise LibertyError(f"{path}: no interval check recorded ({line!r}), so the grid is unchecked")
    return line


def command_liberty(args):
    kit = kitmod.find_kit(args.kit)
    _, flavour = kitmod.split_cell_name(args.cell)
    facts = read_cell(kit.liberty(args.cell), args.cell)
    area = kitmod.cell_area(kit.lef(flavour), args.cell)
    folder = Path(args.char)
    measures, pincaps = read_measures(folder)
    check = read_check(folder)
    out = Path(args.out)
    miss = out.with_suffix(".miss")
    out.parent.mkdir(parents=True, exist_ok=True)

    # A table that misses between points keeps its cell out of the library, and its row is
    # left beside the cell file for the install step.
    misses = interval_misses(folder)
    if misses:
        row = f"oswirepath:liberty:{args.cell}/tt/present   " + "; ".join(misses)
        out.unlink(missing_ok=True)
        miss.write_text(row + "\n")
        print(f"{args.cell} is left out of the library, its tables miss between points:\n{row}", file=sys.stderr)
        return
    miss.unlink(missing_ok=True)
    # a run that measured an output with companions must show in its own commands that it loaded them
    ruled = set(loaded_with(args.cell))
    if not args.pins_only and ruled & set(measures["output"]):
        try:
            loads_follow_rule(folder / "run", args.cell)
        except CharacterizeError as error:
            raise LibertyError(str(error)) from None
    if args.pins_only and not args.keep:
        raise LibertyError(f"{args.cell}: pin capacitances alone go into a committed file, so --pins-only needs --keep")
    if args.keep:
        try:
            committed = Path(args.keep).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"{args.keep}: cannot be read ({error})") from None
        if args.pins_only:
            out.write_text(splice_pins(committed, facts, pincaps, committed_name=args.keep,
                                       source=f"a pin run of {args.cell}"))
        else:
            out.write_text(splice_pairs(committed, facts, measures, committed_name=args.keep,
                                        source=f"a characterisation run of {args.cell}", check=check))
        return
    out.write_text(cell_text(facts, area, measures, pincaps, source=f"a characterisation run of {args.cell}",
                             check=check))


def command_install(args):
    """Copy the written cells into lib/cells; a cell left out loses its old file and needs its row."""
    built, target = Path(args.built), Path(args.to)
    listed = set(pending_rows(Path(args.pending)))
    target.mkdir(parents=True, exist_ok=True)
    unlisted, stale = [], []
    for cell in args.cells:
        key = f"oswirepath:liberty:{cell}/tt/present"
        lib, miss = built / f"{cell}.lib", built / f"{cell}.miss"
        if lib.exists() and miss.exists():
            raise LibertyError(f"{cell}: both {lib} and {miss} exist")
        if lib.exists():
            shutil.copyfile(lib, target / lib.name)
            if key in listed:
                stale.append(key)
        elif miss.exists():
            (target / lib.name).unlink(missing_ok=True)
            row = miss.read_text().strip()
            print(f"left out: {row}")
            if key not in listed:
                unlisted.append(row)
        else:
            raise LibertyError(f"{cell}: neither {lib} nor {miss} was written")
    if unlisted:
        raise LibertyError("cells left out of the library need these rows in signoff/pending:\n"
                           + "\n".join(unlisted))
    if stale:
        raise LibertyError("these cells are written now, so drop their rows from signoff/pending: "
                           + ", ".join(stale))


def command_header(args):
    kit = kitmod.find_kit(args.kit)
    cell = kitmod.cell_name("INVx1", args.flavour)
    facts = read_header(kit.liberty(cell))

    # one template for each table shape of the flavour's cells
    texts = []
    for path in sorted(args.cells):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise LibertyError(f"{path}: cannot be read ({error})") from None
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header_text(facts, f"oswirepath_{args.flavour}_tt", templates_of(texts)))


def command_bench(args):
    rows = []
    failed = False
    for cell in args.cells:
        path = Path(args.build) / cell / "stats.json"
        if not path.exists():
            print(f"{cell}: no stats.json in {path.parent}", file=sys.stderr)
            failed = True
            continue
        try:
            stats = json.loads(path.read_text())
            figures = [stats[key] for key in ("transients", "grid_points", "processes", "cpu_seconds")]
            if not all(isinstance(figure, (int, float)) and not isinstance(figure, bool) for figure in figures):
                raise ValueError(f"figures {figures} are not all numbers")
            transients, points, processes, cpu = figures
            if transients <= 0 or points <= 0:
                raise ValueError(f"{transients} transients over {points} points")
        except (json.JSONDecodeError, KeyError, ValueError) as error:
            print(f"{cell}: {path} garbled ({error})", file=sys.stderr)
            failed = True
            continue
        cap = count_cap(cell)
        verdict = "ok" if transients <= cap else "over cap"
        failed |= verdict != "ok"
        rows.append((cell, transients, points, transients / points, processes, cpu, cpu / transients, cap, verdict))

    # The ratio is the overhead of probes, window doublings and interval checks over the table points.
    print(f"{'cell':28} {'transients':>10} {'points':>7} {'ratio':>6} {'procs':>5} {'CPU s':>8} "
          f"{'CPU s/tr':>8} {'cap':>6}  verdict")
    for cell, transients, points, ratio, processes, cpu, per, cap, verdict in rows:
        print(f"{cell:28} {transients:>10} {points:>7} {ratio:>6.3f} {processes:>5} {cpu:>8.1f} "
              f"{per:>8.3f} {cap:>6}  {verdict}")
    if rows:
        transients, points, processes, cpu = (sum(row[k] for row in rows) for k in (1, 2, 4, 5))
        print(f"{'all':28} {transients:>10} {points:>7} {transients / points:>6.3f} {processes:>5} "
              f"{cpu:>8.1f} {cpu / transients:>8.3f}")
    if failed:
        raise SystemExit(1)


def command_design(args):
    library = flavour_library(args.libraries, args.flavour)
    design = designmod.draw(args.flavour, args.seed, library, args.group, args.length, args.stages)
    words = [f"oswirepath design {args.flavour} --seed {args.seed} --group {args.group} --length {args.length:g}"]
    if args.stages is not None:
        words.append(f"--stages {args.stages}")
    out = Path(args.out)
    if out.suffix != ".toml":
        out = out / f"{design.name}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(designmod.design_text(design, " ".join(words)))
    print(out)


def command_design_set(args):
    """Write the description of every design of the set, and their names as a make variable."""
    chains = designmod.read_set(Path(args.set))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = []
    for chain in chains:
        for design in designmod.draw_set([chain], Path(args.libraries)):
            text = designmod.design_text(design, designmod.command_words(design, chain.stages))
            path = out / f"{design.name}.toml"
            # rewriting an unchanged description would make every playback run again
            if not path.is_file() or path.read_text() != text:
                path.write_text(text)
            names.append(design.name)
    print("PATH_DESIGNS := " + " ".join(names))


def command_timing(args):
    """Time each design; a design whose stages or SDF miss must stand in signoff/pending, and only then."""
    failed = path_timing.time_designs(args.designs, args.scenario, Path(args.libraries), Path(args.cells),
                                      Path(args.out), Path(args.pending), args.kit, args.complete)
    if failed:
        for line in failed:
            print(f"oswirepath timing: {line}", file=sys.stderr)
        raise SystemExit(1)


def flat_files(folder: Path) -> dict[str, Path]:
    """The flat subcircuit file of each flavour, as make writes them into build/flat."""
    files = {flavour: Path(folder) / f"{flavour}.sp" for flavour in kitmod.FLAVOURS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise SystemExit(f"oswirepath: no flat subcircuits {', '.join(missing)}; make writes them")
    return files


def command_playback(args):
    """Time, play back and compare each design; write its stage table and its result row."""
    kit = kitmod.find_kit(args.kit)
    rc = read_rc(kit.setrc)
    flat = flat_files(Path(args.flat))
    digest = correlate.library_digest(Path(args.libraries))
    failed = []
    for number, path in enumerate(args.designs, 1):
        try:
            result, playback, _ = correlate.play_one(Path(path), args.scenario, Path(args.libraries), Path(args.cells),
                                                  flat, Path(args.out), rc, kit)
        except correlate.CorrelateError as error:
            print(f"[{number}/{len(args.designs)}] {path}: failed: {error}", flush=True)
            failed.append(f"{path}: {error}")
            continue
        folder = Path(args.out) / args.scenario / result.design.name
        pd.DataFrame([correlate.result_row(result, args.scenario, digest, playback.retried)]).to_csv(
            folder / "result.csv", index=False, float_format="%.6g")
        print(f"[{number}/{len(args.designs)}] {correlate.format_stages(result)}", flush=True)
        if args.of:
            done = len(list((Path(args.out) / args.scenario).glob("*/result.csv")))
            print(f"  {done} of {args.of} designs done at {args.scenario}, {args.of - done} left", flush=True)
        print(f"  {playback.runs} transient{'s' if playback.runs > 1 else ''}, {playback.cpu_s:.1f} CPU s"
              + (", run again with Gear" if playback.retried else "")
              + (f", {playback.cpu_s / args.budget_s:.2f} of the {args.budget_s:g} s playback budget"
                 if args.budget_s else ""), flush=True)
    if failed:
        for line in failed:
            print(f"oswirepath playback: {line}", file=sys.stderr)
        raise SystemExit(1)


def command_figure_library(args):
    """The merged libraries of every flavour with another pin figure written, for the comparison on paths."""
    figures = pinstudy.library_figures(Path(args.cells))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for flavour in kitmod.FLAVOURS:
        head = Path(args.headers) / f"oswirepath_{flavour}_tt.head"
        parts = [head.read_text()]
        for path in sorted(Path(args.cells).glob(f"*_{flavour}.lib")):
            pins = {pin: values for (cell, pin), values in figures.items() if cell == path.stem}
            try:
                parts.append(refigure(path.read_text(), pins, args.figure, str(path)))
            except LibertyError as error:
                raise SystemExit(f"oswirepath figure-library: {error}")
        flavour_library(out, flavour).write_text("".join(parts) + "}\n")


def design_name(path: str) -> str:
    return Path(path).stem


def command_paths_report(args):
    """The nominal run's page, CSV and plot; a judged path past the specification's bound fails."""
    folder = Path(args.results)
    try:
        frame = path_report.read_results([folder / name / "result.csv" for name in args.designs])
        bound = path_report.spec_bound("path_error")
        digests = set(frame["library_digest"])
        if len(digests) != 1:
            raise path_report.ReportError(f"results made with libraries {sorted(digests)}")
        digest = digests.pop()
        top = path_report.worst(path_report.judged(frame))
        table = correlate.format_stages(correlate.read_compare(folder / top["design"]))
        slews = path_report.receiving_slews([folder / name for name in args.designs])
    except (path_report.ReportError, correlate.CorrelateError) as error:
        raise SystemExit(f"oswirepath paths-report: {error}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path_report.write_csv(frame, out / "paths_nominal.csv", path_report.stamp(args.run_name, digest))
    (out / "paths_nominal.rst").write_text(path_report.report_text(frame, slews, args.run_name, digest, bound, table))
    path_report.plot(frame, out / "paths_nominal.png", args.run_name)
    print(table)
    missed = path_report.misses(frame, bound)
    print(f"{len(frame)} paths, {len(path_report.judged(frame))} judged, worst {top['design']} "
          f"{top['error_pct']:+.2f}%, {len(missed)} past {bound:g}%")
    if not missed.empty:
        raise SystemExit("oswirepath paths-report: past the bound: " + ", ".join(
            f"{row['design']} {row['error_pct']:+.2f}%" for row in missed.to_dict("records")))


def command_figures_report(args):
    """Worst path error of the CI sample with each pin figure written, and the figure it chooses."""
    try:
        frames = {figure: path_report.read_results(
            [Path(args.results) / figure / "paths" / "rho4" / design_name(path) / "result.csv"
             for path in args.designs]) for figure in args.figures}
        chosen = path_report.choose_figure(frames)
    except path_report.ReportError as error:
        raise SystemExit(f"oswirepath figures-report: {error}")
    digest = pinstudy.figures_digest(pinstudy.library_figures(Path(args.cells)))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = pd.concat([frame.assign(figure=figure) for figure, frame in frames.items()], ignore_index=True)
    path_report.write_csv(rows[["figure", "flavour", "seed", "design", "group", "length_um", "sta_ps", "spice_ps",
                                "error_pct", "slew_error_worst_pct", "off_table"]], out / "pin_figure_paths.csv",
                          path_report.figure_stamp(args.run_name, digest, chosen))
    (out / "pin_figure_paths.rst").write_text(path_report.figures_text(frames, args.run_name, digest, chosen))
    print(f"pin figure on the held-out chains: {chosen}; the library writes {pincapmod.WRITTEN_FIGURE}")


# the path of the deck cross-check: twelve stages over metals 2-3, with FAx1's spare output's copy
CROSSCHECK_DESIGN = "path_SL_3_m2m3_18p6"


def command_paths_bench(args):
    """Play back the CI sample at rho4 and print the worst path error over it and the committed nominal
    run, and the cross-check of one deck against our own."""
    kit = kitmod.find_kit(args.kit)
    rc = read_rc(kit.setrc)
    libraries = Path(args.libraries)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/paths_bench")
    flat = {flavour: write_flat(kit.netlist(flavour), [kitmod.cell_name(base, flavour) for base in kitmod.PATH_CELLS],
                                folder / "flat" / f"{flavour}.sp") for flavour in kitmod.FLAVOURS}
    failures, errors, crosscheck = [], [], None
    digest = correlate.library_digest(libraries)
    if CROSSCHECK_DESIGN not in [design_name(path) for path in args.designs]:
        failures.append(f"the cross-check design {CROSSCHECK_DESIGN} is not in the sample")
    for number, path in enumerate(args.designs, 1):
        try:
            result, playback, timing = correlate.play_one(Path(path), "rho4", libraries, Path(args.cells), flat,
                                                          folder / "paths", rc, kit)
        except correlate.CorrelateError as error:
            failures.append(f"{path}: {error}")
            continue
        print(f"[{number}/{len(args.designs)}] {result.design.name}: STA {result.sta_ps:.3f} ps, SPICE "
              f"{result.spice_ps:.3f} ps, error {result.error_pct:+.2f}%", flush=True)
        if result.off_table:
            failures.append(f"{result.design.name}: off-table stages in the sample ({result.off_table})")
            continue
        errors.append((abs(result.error_pct), result.design.name))
        if result.design.name == CROSSCHECK_DESIGN:
            try:
                arrival, crosscheck = correlate.deck_crosscheck(
                    timing, playback, flavour_library(libraries, result.design.flavour),
                    flat[result.design.flavour], rc, "rho4", kit, folder / "own")
                print(f"  our own deck: {arrival:.3f} ps against {playback.arrival_ps:.3f} ps", flush=True)
            except correlate.CorrelateError as error:
                failures.append(f"{CROSSCHECK_DESIGN} cross-check: {error}")

    # the committed nominal run counts when it was made with these libraries and this pin figure
    try:
        run, committed = path_report.committed_for(Path(args.committed), digest)
        path_report.check_complete(committed, designmod.set_names(designmod.read_set(Path(args.set))),
                                   str(args.committed))
        gated = path_report.judged(committed)
        errors += [(abs(value), name) for value, name in zip(gated["error_pct"], gated["design"])]
        print(f"committed nominal run {run}: {len(gated)} of {len(committed)} paths judged", flush=True)
        run, figures_digest, chosen = path_report.read_figure_choice(Path(args.figures))
        current = pinstudy.figures_digest(pinstudy.library_figures(Path(args.cells)))
        if figures_digest != current:
            failures.append(f"{args.figures} judged pin figures {figures_digest}, the library holds {current}")
        if chosen != pincapmod.WRITTEN_FIGURE:
            failures.append(f"{args.figures} chose {chosen}, the library writes {pincapmod.WRITTEN_FIGURE}")
        path_report.check_held_out(path_report.figure_chains(Path(args.figures)),
                                   {designmod.chain_of(design_name(path)) for path in args.designs
                                    if designmod.is_drawn(design_name(path))}, str(args.figures))
    except (path_report.ReportError, pinstudy.StudyError, designmod.DesignError) as error:
        failures.append(str(error))

    if not errors:
        failures.append("no path judged")
    if crosscheck is None and not any("cross-check" in line for line in failures):
        failures.append(f"no cross-check of {CROSSCHECK_DESIGN}")
    if failures:
        for line in failures:
            print(f"oswirepath paths-bench: {line}", file=sys.stderr)
        raise SystemExit(1)
    worst, name = max(errors)
    print(f"worst path: {name}")
    print(f"paths_judged = {len(errors)}")
    print(f"path_error_worst_pct = {worst:.6g}")
    print(f"deck_crosscheck_pct = {crosscheck:.6g}")


def command_pinstudy_keys(args):
    print("PINSTUDY_KEYS := " + " ".join(key.name for key in pinstudy.library_keys(Path(args.library))))


def command_pinstudy_run(args):
    key = pinstudy.parse_key(args.key)
    out = Path(args.out)
    frame = pinstudy.run_key(key, Path(args.library), Path(args.pins), out / "run",
                             lengths=args.lengths, kit=kitmod.find_kit(args.kit))
    frame.to_csv(out / "result.csv", index=False, float_format="%.6g")


def command_pinstudy_report(args):
    folder = Path(args.results)
    keys = pinstudy.library_keys(Path(args.library))
    results = pinstudy.read_results([folder / key.name / "result.csv" for key in keys])
    seconds = pinstudy.bench_seconds([folder / key.name / "run" for key in keys])
    chosen = pinstudy.write_report(results, keys, Path(args.library), Path(args.out), args.run_name, seconds)
    print(f"pin capacitance study: {len(results)} cases, the smallest worst stage error is {chosen}'s; "
          f"the library writes {pincapmod.WRITTEN_FIGURE}, chosen on paths")


def command_pinstudy_sample(args):
    folder = Path(args.results)
    results = pinstudy.read_results([folder / key / "result.csv" for key in pinstudy.SAMPLE_KEYS])
    problems = pinstudy.check_sample(results, Path(args.committed), Path(args.library))
    for problem in problems:
        print(f"oswirepath pinstudy-sample: {problem}", file=sys.stderr)
    if problems:
        raise SystemExit(1)
    print(f"pin capacitance sample: {len(results)} rows of {len(pinstudy.SAMPLE_KEYS)} keys agree with the "
          f"committed study within {pinstudy.SAMPLE_TOLERANCE_PS:g} ps")


def command_spef_bench(args):
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/spef_bench")
    worst, lines = run_bench(read_rc(kitmod.find_kit(args.kit).setrc), folder)
    for line in lines:
        print(line)
    print(f"hand_error_pct = {worst:.6g}")


def command_boundary_keys(args):
    print(boundary.keys_make(Path(args.library)), end="")


def command_boundary_run(args):
    key = boundary.parse_key(args.key)
    out = Path(args.out)
    frame = boundary.run_key(key, Path(args.library), Path(args.pins), out / "run", kit=kitmod.find_kit(args.kit))
    frame.to_csv(out / "result.csv", index=False, float_format="%.6g")
    if args.of:
        done = len(list(out.parent.glob("*/result.csv")))
        print(f"{key.name}: {done} of {args.of} keys done, {args.of - done} left", flush=True)


def command_boundary_report(args):
    kit = kitmod.find_kit(args.kit)
    library = Path(args.library)
    folder = Path(args.results)
    keys = boundary.library_keys(library)
    digest = correlate.library_digest(Path(args.libraries))

    def progress(done: int, of: int) -> None:
        if done % 50 == 0 or done == of:
            print(f"boundary report: {done} of {of} keys predicted, {of - done} left", flush=True)

    frame, runs = boundary_report.results_frame(folder, keys, library, read_rc(kit.setrc), kit, digest, progress)
    seconds = pinstudy.bench_seconds([folder / key.name for key in keys], "run/stats.json")
    bound = path_report.spec_bound("boundary_prediction")
    boundary_report.write_report(frame, runs, library, Path(args.out), args.run_name, digest, bound, seconds)
    inside = boundary_report.judged(frame)
    print(f"boundary: {len(frame)} keys, {len(inside)} cross inside {boundary.LONGEST_UM:g} um, worst prediction "
          f"error {boundary_report.worst_error(frame):+.2f}%, {seconds['transients']:.0f} transients, "
          f"{seconds['cpu']:.0f} CPU s")


def command_boundary_bench(args):
    """Run the fixed sample of boundary keys, hold it to the committed results, and print the worst
    prediction error over the keys that cross inside the range."""
    kit = kitmod.find_kit(args.kit)
    rc = read_rc(kit.setrc)
    library = Path(args.library)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/boundary_bench")
    digest = correlate.library_digest(Path(args.libraries))
    keys = boundary.sample_keys(library)
    rows, failures = [], []
    for number, key in enumerate(keys, 1):
        try:
            run = boundary.run_key(key, library, Path(args.pins), folder / key.name, kit=kit)
            row = boundary_report.key_row(key, run, elmore.predictor(key, library, rc, kit), digest)
        except (boundary.BoundaryError, pinstudy.StudyError, CharacterizeError, HeaderError) as error:
            failures.append(f"{key.name}: {error}")
            continue
        rows.append(row)
        measured = (f"{row['boundary_um']:.4g} um, predicted {row['predicted_um']:.4g} um, error "
                    f"{row['error_pct']:+.2f}%" if row["place"] == crossing.INSIDE else
                    f"{row['place']} the range, predicted {row['predicted_um']:.4g} um")
        print(f"[{number}/{len(keys)}] {key.name}: {measured}", flush=True)
    frame = pd.DataFrame(rows, columns=list(boundary_report.BOUNDARY_COLUMNS))

    # the committed results must be this library's and agree with the fresh sample
    try:
        run, made_with, committed = boundary_report.read_committed(Path(args.committed))
        if made_with != digest:
            failures.append(f"{args.committed} was made with libraries {made_with}, these are {digest}; "
                            f"run make boundary again")
        boundary_report.check_complete(committed, boundary.library_keys(library), str(args.committed))
        failures += [f"{args.committed}: {problem}" for problem in boundary_report.check_sample(frame, committed)]
        print(f"committed boundary run {run}: {len(committed)} keys", flush=True)
    except boundary.BoundaryError as error:
        failures.append(str(error))

    inside = boundary_report.judged(frame)
    if inside.empty:
        failures.append("no key of the sample crosses inside the range, so no prediction is judged")
    if failures:
        for line in failures:
            print(f"oswirepath boundary-bench: {line}", file=sys.stderr)
        raise SystemExit(1)
    worst = boundary_report.worst_error(frame)
    print(f"worst key: {inside.loc[inside['error_pct'] == worst, 'key'].iloc[0]} at {worst:+.2f}%")
    print(f"keys_judged = {len(inside)}")
    print(f"prediction_error_worst_pct = {abs(worst):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oswirepath")
    parser.add_argument("--kit", default="asap7")
    sub = parser.add_subparsers(dest="command", required=True)

    netlist = sub.add_parser("netlist", help="flat subcircuits of the path cells of one flavour")
    netlist.add_argument("flavour", choices=kitmod.FLAVOURS)
    netlist.add_argument("--out", required=True)
    netlist.set_defaults(run=command_netlist)

    characterize = sub.add_parser("characterize", help="measure one cell's arcs and pin capacitances")
    characterize.add_argument("cell")
    characterize.add_argument("--out", required=True)
    characterize.add_argument("--grid", help="committed cell Liberty whose grid is reused, with no interval check "
                                             "unless --check is given")
    characterize.add_argument("--pairs", nargs="+", metavar="PIN->OUTPUT",
                              help="only these pin pairs, on the committed grid")
    characterize.add_argument("--check", action="store_true",
                              help="run the interval check on the committed grid of --grid too, which it may refine")
    characterize.add_argument("--grid-only", action="store_true",
                              help="stop after the grid, with no interval check; liberty refuses such a run")
    characterize.add_argument("--pins-only", action="store_true",
                              help="only the pin capacitance run, on the committed grid of --grid")
    characterize.set_defaults(run=command_characterize)

    liberty = sub.add_parser("liberty", help="write one cell's Liberty group")
    liberty.add_argument("cell")
    liberty.add_argument("--char", required=True)
    liberty.add_argument("--out", required=True)
    liberty.add_argument("--keep", metavar="COMMITTED",
                         help="committed cell file whose other timing groups and pins are kept as they are")
    liberty.add_argument("--pins-only", action="store_true",
                         help="write only the input pin groups into the --keep file, from a pin run")
    liberty.set_defaults(run=command_liberty)

    install = sub.add_parser("install", help="copy written cells into lib/cells and check pending rows")
    install.add_argument("cells", nargs="+")
    install.add_argument("--built", default="build/cells")
    install.add_argument("--to", default="lib/cells")
    install.add_argument("--pending", default="signoff/pending")
    install.set_defaults(run=command_install)

    header = sub.add_parser("header", help="write the library header of one flavour")
    header.add_argument("flavour", choices=kitmod.FLAVOURS)
    header.add_argument("cells", nargs="+", help="the flavour's cell files, whose tables name the templates")
    header.add_argument("--out", required=True)
    header.set_defaults(run=command_header)

    bench = sub.add_parser("bench", help="transients, points and CPU time per cell, against a count cap")
    bench.add_argument("cells", nargs="+")
    bench.add_argument("--build", default="build/char")
    bench.set_defaults(run=command_bench)

    design = sub.add_parser("design", help="draw a path design of one flavour and write its description")
    design.add_argument("flavour", choices=kitmod.FLAVOURS)
    design.add_argument("--seed", type=int, required=True)
    design.add_argument("--group", required=True)
    design.add_argument("--length", type=float, required=True)
    design.add_argument("--stages", type=int)
    design.add_argument("--libraries", default="build/lib")
    design.add_argument("--out", required=True, help="a .toml file or a folder")
    design.set_defaults(run=command_design)

    design_set = sub.add_parser("design-set", help="write every design of the committed set")
    design_set.add_argument("--set", default="designs/set.toml")
    design_set.add_argument("--libraries", default="build/lib")
    design_set.add_argument("--out", required=True)
    design_set.set_defaults(run=command_design_set)

    timing = sub.add_parser("timing", help="write SPEF for designs, time them in OpenSTA and print stage tables")
    timing.add_argument("designs", nargs="+")
    timing.add_argument("--scenario", default="rho4", choices=sorted(SCENARIOS))
    timing.add_argument("--libraries", default="build/lib")
    timing.add_argument("--cells", default="lib/cells")
    timing.add_argument("--out", default="build/timing")
    timing.add_argument("--pending", default="signoff/pending")
    timing.add_argument("--complete", action="store_true",
                        help="the designs are the whole set for the scenario's stages rows, so a row for another fails")
    timing.set_defaults(run=command_timing)

    playback = sub.add_parser("playback", help="time designs, play their worst paths back in ngspice and compare")
    playback.add_argument("designs", nargs="+")
    playback.add_argument("--scenario", default="rho4", choices=sorted(SCENARIOS))
    playback.add_argument("--libraries", default="build/lib")
    playback.add_argument("--cells", default="lib/cells")
    playback.add_argument("--flat", default="build/flat", help="folder of the flavours' flat subcircuits")
    playback.add_argument("--out", default="build/paths")
    playback.add_argument("--of", type=int, help="the run's design count, for the progress line")
    playback.add_argument("--budget-s", type=float, help="print each playback's CPU time as a share of this")
    playback.set_defaults(run=command_playback)

    figure_library = sub.add_parser("figure-library", help="merged libraries writing another pin figure")
    figure_library.add_argument("figure", choices=pincapmod.FIGURES)
    figure_library.add_argument("--cells", default="lib/cells")
    figure_library.add_argument("--headers", default="build/lib")
    figure_library.add_argument("--out", required=True)
    figure_library.set_defaults(run=command_figure_library)

    paths_report = sub.add_parser("paths-report", help="page, CSV and plot of the nominal run, held to path_error")
    paths_report.add_argument("results", help="folder of the scenario's design folders")
    paths_report.add_argument("designs", nargs="+")
    paths_report.add_argument("--out", default="doc/results")
    paths_report.add_argument("--run", dest="run_name", required=True)
    paths_report.set_defaults(run=command_paths_report)

    figures_report = sub.add_parser("figures-report", help="the CI sample's path error with each pin figure")
    figures_report.add_argument("results")
    figures_report.add_argument("figures", nargs="+", choices=pincapmod.FIGURES)
    figures_report.add_argument("--designs", nargs="+", required=True)
    figures_report.add_argument("--cells", default="lib/cells")
    figures_report.add_argument("--out", default="doc/results")
    figures_report.add_argument("--run", dest="run_name", required=True)
    figures_report.set_defaults(run=command_figures_report)

    paths_bench = sub.add_parser("paths-bench", help="the CI path sample at rho4 and the deck cross-check")
    paths_bench.add_argument("designs", nargs="*", default=sorted(
        str(path) for folder in ("tests/cases/designs", "tests/cases/sn_chains", "tests/cases/sn_hold")
        for path in Path(folder).glob("*.toml")))
    paths_bench.add_argument("--libraries", default="build/lib")
    paths_bench.add_argument("--cells", default="lib/cells")
    paths_bench.add_argument("--committed", default="doc/results/paths_nominal.csv")
    paths_bench.add_argument("--figures", default="doc/results/pin_figure_paths.csv")
    paths_bench.add_argument("--set", default="designs/set.toml")
    paths_bench.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    paths_bench.set_defaults(run=command_paths_bench)

    spef_bench = sub.add_parser("spef-bench", help="SPEF totals of fixed nets against a hand calculation")
    spef_bench.add_argument("--out", help="folder for the written SPEF (default: $SIGNOFF_DIR)")
    spef_bench.set_defaults(run=command_spef_bench)

    keys = sub.add_parser("pinstudy-keys", help="the pin capacitance study's keys, as a make variable")
    keys.add_argument("--library", default="lib/cells")
    keys.set_defaults(run=command_pinstudy_keys)

    study_run = sub.add_parser("pinstudy-run", help="one key of the pin capacitance study on the stage bench")
    study_run.add_argument("key", help="FLAVOUR-DRIVER-RECEIVER.PIN-GROUP-SCENARIO")
    study_run.add_argument("--out", required=True)
    study_run.add_argument("--library", default="lib/cells")
    study_run.add_argument("--pins", default="build/pins", help="folder of the pin runs, one per cell")
    study_run.add_argument("--lengths", type=float, nargs="+", help="only these wire lengths (um)")
    study_run.set_defaults(run=command_pinstudy_run)

    study_report = sub.add_parser("pinstudy-report", help="errors of each pin figure, the choice and the plot")
    study_report.add_argument("results")
    study_report.add_argument("--library", default="lib/cells")
    study_report.add_argument("--out", default="doc/results")
    study_report.add_argument("--run", required=True, dest="run_name", help="name of the run, such as the commit")
    study_report.set_defaults(run=command_pinstudy_report)

    study_sample = sub.add_parser("pinstudy-sample", help="the CI sample of the study against the committed one")
    study_sample.add_argument("results")
    study_sample.add_argument("--library", default="lib/cells")
    study_sample.add_argument("--committed", default="doc/results/pin_capacitance_sample.csv")
    study_sample.set_defaults(run=command_pinstudy_sample)

    boundary_keys = sub.add_parser("boundary-keys", help="the boundary benches' keys, as make variables")
    boundary_keys.add_argument("--library", default="lib/cells")
    boundary_keys.set_defaults(run=command_boundary_keys)

    boundary_run = sub.add_parser("boundary-run", help="one key of the boundary benches, every length")
    boundary_run.add_argument("key", help="FLAVOUR-DRIVER-RECEIVER.PIN-GROUP-SCENARIO")
    boundary_run.add_argument("--out", required=True)
    boundary_run.add_argument("--library", default="lib/cells")
    boundary_run.add_argument("--pins", default="build/pins", help="folder of the pin runs, one per cell")
    boundary_run.add_argument("--of", type=int, help="number of keys in the whole run, for the progress line")
    boundary_run.set_defaults(run=command_boundary_run)

    boundary_report = sub.add_parser("boundary-report", help="boundaries, predictions, page and plots")
    boundary_report.add_argument("results")
    boundary_report.add_argument("--library", default="lib/cells")
    boundary_report.add_argument("--libraries", default="build/lib")
    boundary_report.add_argument("--out", default="doc/results")
    boundary_report.add_argument("--run", required=True, dest="run_name", help="name of the run, such as the commit")
    boundary_report.set_defaults(run=command_boundary_report)

    boundary_bench = sub.add_parser("boundary-bench", help="the fixed boundary sample, held to the committed run")
    boundary_bench.add_argument("--library", default="lib/cells")
    boundary_bench.add_argument("--libraries", default="build/lib")
    boundary_bench.add_argument("--pins", default="build/pins", help="folder of the pin runs, one per cell")
    boundary_bench.add_argument("--committed", default="doc/results/boundary.csv")
    boundary_bench.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    boundary_bench.set_defaults(run=command_boundary_bench)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kitmod.KitError, HeaderError, NetlistError, CharacterizeError, LibertyError, TableError,
            DesignError, TimingError, WireError, SpefCheckError, PendingError, pinstudy.StudyError,
            boundary.BoundaryError, correlate.CorrelateError, path_report.ReportError) as error:
        print(f"oswirepath {args.command}: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
