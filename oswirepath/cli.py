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
from .cells.characterize import CharacterizeError, Characterizer, Setup, count_cap, select_pairs, write_results
from .cells.header import CHECK_PREFIX, HeaderError, read_cell, read_check_line, read_grids, read_header
from .cells.liberty import LibertyError, cell_text, header_text, splice_pairs, splice_pins, templates_of
from .cells.measure import pincap_columns
from .cells import pincap as pincapmod
from .cells import pinstudy
from .cells.netlist import STUB_OHMS, NetlistError, simulated_cell, write_flat
from .cells.tables import TableError, starting_grid
from .paths import designs as designmod
from .paths import timing as path_timing
from .paths.designs import DesignError, flavour_library
from .paths.spefcheck import SpefCheckError, run_bench
from .paths.sta import TimingError
from .paths.wires import SCENARIOS, WireError, read_rc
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
    grids = read_grids(Path(args.grid), args.cell) if args.grid else {}
    committed_check = read_check_line(Path(args.grid)) if args.grid else None
    states = []
    if args.pairs:
        grids, states = select_pairs(args.cell, facts, grids, args.pairs, args.grid)
    setup = Setup(cell=args.cell, ports=flat.ports, facts=facts, header=header, slews=grid[0], loads=grid[1],
                  models=kit.models(), osdi=kit.osdi, netlist=netlist.resolve(), grids=grids,
                  states=states, check=not grids and not args.grid_only, pins_only=args.pins_only)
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
                                        source=f"a characterisation run of {args.cell}"))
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


def command_timing(args):
    """Time each design; a design whose stages or SDF miss must stand in signoff/pending, and only then."""
    failed = path_timing.time_designs(args.designs, args.scenario, Path(args.libraries), Path(args.cells),
                                      Path(args.out), Path(args.pending), args.kit, args.complete)
    if failed:
        for line in failed:
            print(f"oswirepath timing: {line}", file=sys.stderr)
        raise SystemExit(1)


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
    print(f"pin capacitance study: {len(results)} cases, chosen figure {chosen}; "
          f"the library writes {pincapmod.WRITTEN_FIGURE}")


def command_pinstudy_sample(args):
    folder = Path(args.results)
    results = pinstudy.read_results([folder / key / "result.csv" for key in pinstudy.SAMPLE_KEYS])
    problems = pinstudy.check_sample(results, Path(args.committed), Path(args.library), pincapmod.WRITTEN_FIGURE)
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
    characterize.add_argument("--grid", help="committed cell Liberty whose grid is reused, with no interval check")
    characterize.add_argument("--pairs", nargs="+", metavar="PIN->OUTPUT",
                              help="only these pin pairs, on the committed grid")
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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kitmod.KitError, HeaderError, NetlistError, CharacterizeError, LibertyError, TableError,
            DesignError, TimingError, WireError, SpefCheckError, PendingError, pinstudy.StudyError) as error:
        print(f"oswirepath {args.command}: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
