"""Command line of the flow; make calls one subcommand per target."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import pandas as pd

from . import kit as kitmod
from .characterize import CharacterizeError, Characterizer, Setup, write_results
from .header import HeaderError, read_cell, read_header
from .liberty import LibertyError, cell_text, header_text
from .netlist import NetlistError, flat_cell, write_flat
from .tables import TableError, starting_grid


MEASURE_COLUMNS = ("output", "pin", "when", "sdf_cond", "sense", "slew_ps", "load_ff",
                   "cell_rise", "cell_fall", "rise_transition", "fall_transition")
PINCAP_COLUMNS = ("pin", "when", "rise_capacitance", "fall_capacitance")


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
    flat = flat_cell(kit.netlist(flavour), args.cell)
    netlist = folder / "cell.sp"
    netlist.write_text(flat.text(kit.netlist(flavour).name))
    setup = Setup(cell=args.cell, ports=flat.ports, facts=facts, header=header, slews=grid[0], loads=grid[1],
                  models=kit.models(), osdi=kit.osdi, netlist=netlist.resolve())
    characterizer = Characterizer(setup, folder / "run")
    print(f"{args.cell}: {len(setup.states)} arc states, {len(grid[0])} x {len(grid[1])} points", flush=True)
    measures, pincaps = characterizer.run()
    write_results(folder, measures, pincaps, characterizer.stats, grid)
    stats = characterizer.stats
    print(f"{args.cell}: {stats.transients} transients in {stats.rounds} rounds, "
          f"{stats.cpu_seconds:.1f} CPU s", flush=True)


def command_liberty(args):
    kit = kitmod.find_kit(args.kit)
    _, flavour = kitmod.split_cell_name(args.cell)
    facts = read_cell(kit.liberty(args.cell), args.cell)
    area = kitmod.cell_area(kit.lef(flavour), args.cell)
    measures, pincaps = read_measures(Path(args.char))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cell_text(facts, area, measures, pincaps, source=f"a characterisation run of {args.cell}"))


def command_header(args):
    kit = kitmod.find_kit(args.kit)
    cell = kitmod.cell_name("INVx1", args.flavour)
    liberty = kit.liberty(cell)
    facts = read_header(liberty)

    # Every table carries its own index, so the template's is only INVx1's starting grid.
    inverter = read_cell(liberty, cell)
    slews, loads = starting_grid(inverter.slews, inverter.loads, "INVx1")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header_text(facts, f"oswirepath_{args.flavour}_tt", slews, loads))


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
            transients, rounds, seconds = stats["transients"], stats["rounds"], stats["cpu_seconds"]
        except (json.JSONDecodeError, KeyError) as error:
            print(f"{cell}: {path} garbled ({error})", file=sys.stderr)
            failed = True
            continue
        cap = args.cap_fax1 if cell.startswith("FAx1") else args.cap
        verdict = "ok" if transients <= cap else "over cap"
        failed |= verdict != "ok"
        rows.append((cell, transients, rounds, seconds, cap, verdict))
    print(f"{'cell':28} {'transients':>10} {'rounds':>6} {'CPU s':>8} {'cap':>6}  verdict")
    for row in rows:
        print(f"{row[0]:28} {row[1]:>10} {row[2]:>6} {row[3]:>8.1f} {row[4]:>6}  {row[5]}")
    if failed:
        raise SystemExit(1)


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
    characterize.set_defaults(run=command_characterize)

    liberty = sub.add_parser("liberty", help="write one cell's Liberty group")
    liberty.add_argument("cell")
    liberty.add_argument("--char", required=True)
    liberty.add_argument("--out", required=True)
    liberty.set_defaults(run=command_liberty)

    header = sub.add_parser("header", help="write the library header of one flavour")
    header.add_argument("flavour", choices=kitmod.FLAVOURS)
    header.add_argument("--out", required=True)
    header.set_defaults(run=command_header)

    bench = sub.add_parser("bench", help="transients, rounds and CPU time per cell, against a count cap")
    bench.add_argument("cells", nargs="+")
    bench.add_argument("--build", default="build/char")
    bench.add_argument("--cap", type=int, default=1500)
    bench.add_argument("--cap-fax1", type=int, default=3000)
    bench.set_defaults(run=command_bench)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kitmod.KitError, HeaderError, NetlistError, CharacterizeError, LibertyError, TableError) as error:
        print(f"oswirepath {args.command}: {error}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
