"""Error of our tables against the kit's and against ngspice, from one sign-off run."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .arcs import loaded_with, table_share
from .kit import FLAVOURS, PATH_CELLS, KitError, split_cell_name

GENERATOR = "oswirepath.cells.report"
CORNER = "tt"
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TABLES = ("cell_rise", "cell_fall")
ARC_KINDS = ("delay", "slew")
STAMP_KEYS = ("commit", "time")

# an SN item whose ngspice range over CON's load is narrower than this is not placed in it
PLACE_SPAN_PS = 1.0

# The percent panel is clipped at this percentile of the absolute error, because a kit delay
# near zero gives errors of several hundred percent that would squeeze every other bar flat.
CLIP_PERCENTILE = 99.0
BINS = 60


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Summary:
    count: int
    median_pct: float
    p95_pct: float
    worst_pct: float
    median_ps: float
    p95_ps: float
    worst_ps: float


@dataclass(frozen=True)
class Run:
    name: str
    version: str
    verdict: str
    stamps: dict
    digest: str


def worst(values) -> float:
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    return float(values[numpy.argmax(numpy.abs(values))])


def summarise(error_pct, error_ps) -> Summary:
    error_pct = numpy.asarray(error_pct, dtype=float)
    error_ps = numpy.asarray(error_ps, dtype=float)
    if not len(error_pct):
        raise ReportError("no points to summarise")
    return Summary(
        count=len(error_pct),
        median_pct=float(numpy.median(numpy.abs(error_pct))),
        p95_pct=float(numpy.percentile(numpy.abs(error_pct), 95)),
        worst_pct=worst(error_pct),
        median_ps=float(numpy.median(numpy.abs(error_ps))),
        p95_ps=float(numpy.percentile(numpy.abs(error_ps), 95)),
        worst_ps=worst(error_ps),
    )


def relative_pct(ours: pd.Series, reference: pd.Series) -> pd.Series:
    # Divide by the magnitude so that the sign says whether ours is larger, also where the
    # kit's delay is negative (a few SL cell_fall entries at slow slews into the smallest load).
    return (ours - reference) / reference.abs() * 100.0


def _split_cells(path: Path, frame: pd.DataFrame, flavours, noun: str) -> None:
    """Adds base and flavour columns, and fails on a flavour with nothing in the frame."""
    known = {}
    for cell in frame["cell"].unique():
        try:
            known[cell] = split_cell_name(cell)
        except KitError as error:
            raise ReportError(f"{path}: {error}") from None
    frame["base"] = frame["cell"].map(lambda cell: known[cell][0])
    frame["flavour"] = frame["cell"].map(lambda cell: known[cell][1])

    lacking = [flavour for flavour in flavours if flavour not in set(frame["flavour"])]
    if lacking:
        raise ReportError(f"{path}: no {noun} for flavour {', '.join(lacking)}")


# kit tables

def read_reference(path: Path, flavours=FLAVOURS) -> pd.DataFrame:
    """One row per table entry, with its flavour and its error in percent and ps."""
    # A first row with an extra field would otherwise become an index column, or with
    # index_col=False lose its last field under a mere warning.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", pd.errors.ParserWarning)
            frame = pd.read_csv(path, dtype=str, keep_default_na=False, index_col=False)
    except FileNotFoundError:
        raise ReportError(f"{path}: missing") from None
    except (pd.errors.EmptyDataError, pd.errors.ParserError, pd.errors.ParserWarning,
            UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({str(error).strip()})") from None

    lacking = [column for column in REFERENCE_COLUMNS if column not in frame.columns]
    if lacking:
        raise ReportError(f"{path}: missing columns {', '.join(lacking)}")
    if frame.empty:
        raise ReportError(f"{path}: no rows")

    # row 0 is line 2 of the file, after the header
    for column in ("own_ps", "kit_ps"):
        text = frame[column]
        values = pd.to_numeric(text, errors="coerce")
        bad = ~numpy.isfinite(values.to_numpy(dtype=float))
        if bad.any():
            row = int(numpy.flatnonzero(bad)[0])
            raise ReportError(f"{path}: line {row + 2} has {column} {text.iloc[row]!r}, not a number")
        frame[column] = values.astype(float)

    unknown = sorted(set(frame["table"]) - set(TABLES))
    if unknown:
        raise ReportError(f"{path}: unknown table kinds {', '.join(map(repr, unknown))}")
    zero = numpy.flatnonzero(frame["kit_ps"].to_numpy() == 0.0)
    if len(zero):
        raise ReportError(f"{path}: line {zero[0] + 2} has a kit value of 0 ps, so its percent error is undefined")

    _split_cells(path, frame, flavours, "rows")
    for cell, tables in frame.groupby("cell")["table"]:
        lacking = [table for table in TABLES if table not in set(tables)]
        if lacking:
            raise ReportError(f"{path}: {cell} has no {', '.join(lacking)} rows")
    frame["error_ps"] = frame["own_ps"] - frame["kit_ps"]
    frame["error_pct"] = relative_pct(frame["own_ps"], frame["kit_ps"])
    return frame


def kit_summaries(frame: pd.DataFrame, flavour: str) -> tuple[Summary, list[tuple[str, str, Summary]]]:
    """The flavour over all its points, then each cell and table kind."""
    rows = frame[frame["flavour"] == flavour]
    overall = summarise(rows["error_pct"], rows["error_ps"])
    parts = []
    for base in PATH_CELLS:
        for table in TABLES:
            group = rows[(rows["base"] == base) & (rows["table"] == table)]
            if len(group):
                parts.append((base, table, summarise(group["error_pct"], group["error_ps"])))
    return overall, parts


def state_medians(frame: pd.DataFrame, base: str, output: str) -> list[tuple[str, dict]]:
    """The median size of the delay error in percent of each arc of one output of a cell kind, per
    flavour and table: [(arc, {(flavour, table): median})], the arcs in the order the frame gives
    them. An arc that a flavour lacks fails."""
    rows = frame[(frame["base"] == base) & (frame["table"].isin(DELAY_TABLES))
                 & (frame["arc"].str.split("@").str[0].str.endswith(f"-{output}"))]
    if rows.empty:
        raise ReportError(f"no {base} {output} delay rows")
    arcs = list(dict.fromkeys(rows["arc"]))
    flavours = list(dict.fromkeys(rows["flavour"]))
    found = []
    for arc in arcs:
        medians = {}
        for flavour in flavours:
            for table in DELAY_TABLES:
                part = rows[(rows["arc"] == arc) & (rows["flavour"] == flavour) & (rows["table"] == table)]
                if part.empty:
                    raise ReportError(f"{base} {flavour} has no {table} rows of {arc}")
                medians[(flavour, table)] = float(numpy.median(numpy.abs(part["error_pct"])))
        found.append((arc, medians))
    return found


# sign-off report

def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_report(path: Path, flavours=FLAVOURS) -> tuple[Run, pd.DataFrame]:
    """The run's identity and one row per delay or slew item of the arcs check."""
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise ReportError(f"{path}: missing") from None
    try:
        report = json.loads(raw)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a sign-off report")

    lacking = [key for key in ("name", "version", "verdict") if not isinstance(report.get(key), str)]
    if lacking:
        raise ReportError(f"{path}: no {', '.join(lacking)}")
    run = Run(name=report["name"], version=report["version"], verdict=report["verdict"],
              stamps={key: str(report[key]) for key in STAMP_KEYS if key in report},
              digest=hashlib.sha256(raw).hexdigest())

    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise ReportError(f"{path}: no arcs check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list):
        raise ReportError(f"{path}: arcs check has no list of items")

    # ngspice_ps is [lowest, highest] over the side states ngspice ran, and for an output measured
    # with companions (FAx1's SN) over the companions' load from bare to the output's whole load.
    # A default arc's table holds the largest state, so we compare with the highest; an output
    # with companions is placed in its range instead, because our tables load them with a share.
    rows = []
    for position, item in enumerate(items):
        name = item.get("name") if isinstance(item, dict) else None
        parts = name.split("/") if isinstance(name, str) else []
        if len(parts) < 4:
            raise ReportError(f"{path}: arcs item {position} has no name of the form cell/corner/kind/arc")
        cell, corner, kind = parts[:3]
        if kind == "capacitance":
            continue
        if kind not in ARC_KINDS:
            raise ReportError(f"{path}: arcs item {name} has unknown kind {kind!r}")
        if corner != CORNER:
            continue

        table_ps, ngspice_ps = item.get("table_ps"), item.get("ngspice_ps")
        if not _number(table_ps):
            raise ReportError(f"{path}: arcs item {name} has table_ps {table_ps!r}, not a number")
        if (not isinstance(ngspice_ps, list) or len(ngspice_ps) != 2
                or not all(_number(value) for value in ngspice_ps) or ngspice_ps[0] > ngspice_ps[1]):
            raise ReportError(f"{path}: arcs item {name} has ngspice_ps {ngspice_ps!r}, "
                              "not a rising pair of numbers")
        if ngspice_ps[1] == 0:
            raise ReportError(f"{path}: arcs item {name} has an ngspice value of 0 ps, "
                              "so its percent error is undefined")
        output = parts[3].split("@")[0].split("-")[-1]
        rows.append((name, cell, kind, float(table_ps), float(ngspice_ps[0]), float(ngspice_ps[1]),
                     bool(loaded_with(cell).get(output))))

    frame = pd.DataFrame(rows, columns=["name", "cell", "kind", "table_ps", "ngspice_low_ps", "ngspice_ps",
                                        "companions"])
    if frame.empty:
        raise ReportError(f"{path}: arcs check has no delay or slew items")
    _split_cells(path, frame, flavours, "items")
    for flavour in flavours:
        for kind in ARC_KINDS:
            if not ((frame["flavour"] == flavour) & (frame["kind"] == kind)).any():
                raise ReportError(f"{path}: arcs check has no {kind} items for flavour {flavour}")
    frame["error_ps"] = frame["table_ps"] - frame["ngspice_ps"]
    frame["error_pct"] = relative_pct(frame["table_ps"], frame["ngspice_ps"])
    span = frame["ngspice_ps"] - frame["ngspice_low_ps"]
    frame["place"] = ((frame["table_ps"] - frame["ngspice_low_ps"]) / span).where(span > PLACE_SPAN_PS)
    return run, frame


def companion_places(arcs: pd.DataFrame, flavours=FLAVOURS) -> list[list[str]]:
    """Per flavour and kind, the items of outputs measured with companions, how many of them span
    more than PLACE_SPAN_PS, and the least, median and greatest place of the table in the range."""
    rows = []
    for flavour in flavours:
        for kind in ARC_KINDS:
            group = arcs[(arcs["flavour"] == flavour) & (arcs["kind"] == kind) & arcs["companions"]]
            if group.empty:
                continue
            places = group["place"].dropna()
            cells = ([f"{places.min():.2f}", f"{places.median():.2f}", f"{places.max():.2f}"]
                     if not places.empty else ["-", "-", "-"])
            rows.append([flavour, kind, str(len(group)), str(len(places))] + cells)
    return rows


# histograms

def write_histogram(frame: pd.DataFrame, flavour: str, path: Path) -> int:
    """Percent and ps error of one flavour, delays and transitions stacked; returns the clipped count."""
    rows = frame[frame["flavour"] == flavour]
    delay = rows["table"].isin(DELAY_TABLES)
    limit = float(numpy.percentile(rows["error_pct"].abs(), CLIP_PERCENTILE))
    limit = max(math.ceil(limit), 1)
    clipped = int((rows["error_pct"].abs() > limit).sum())

    figure = Figure(figsize=(8.0, 3.2), dpi=90)
    FigureCanvasAgg(figure)
    figure.suptitle(f"{flavour} flavour, {len(rows)} entries against the kit", fontsize=10)
    percent_axes, ps_axes = figure.subplots(1, 2)
    labels = ["delay", "transition"]

    percent = numpy.clip(rows["error_pct"], -limit, limit)
    percent_axes.hist([percent[delay], percent[~delay]], bins=BINS, range=(-limit, limit),
                      stacked=True, label=labels)
    percent_axes.set_xlabel("error (%)")
    percent_axes.set_ylabel("table entries")
    percent_axes.set_title(f"{clipped} beyond ±{limit}% in the end bins", fontsize=9)
    percent_axes.legend(fontsize=8)

    ps_axes.hist([rows["error_ps"][delay], rows["error_ps"][~delay]], bins=BINS, stacked=True, label=labels)
    ps_axes.set_xlabel("error (ps)")
    ps_axes.set_title("all entries", fontsize=9)

    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": GENERATOR})
    return clipped


# rst

def rst_table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [border, line(header), border] + [line(row) for row in rows] + [border, ""]


def _heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def _kit_cells(summary: Summary) -> list[str]:
    return [str(summary.count),
            f"{summary.median_pct:.2f}", f"{summary.p95_pct:.2f}", f"{summary.worst_pct:+.2f}",
            f"{summary.median_ps:.2f}", f"{summary.p95_ps:.2f}", f"{summary.worst_ps:+.2f}"]


KIT_HEADER = ["Points", "Median %", "95th %", "Worst %", "Median ps", "95th ps", "Worst ps"]


def rst_text(run: Run, run_text: str | None, kit: pd.DataFrame, arcs: pd.DataFrame,
             images: dict[str, str], clipped: dict[str, int], flavours=FLAVOURS) -> str:
    lines = [f".. Generated by {GENERATOR} from a sign-off run, do not edit.", ""]
    lines += _heading("Error against the kit and ngspice", "=")

    stamps = ", ".join(f"{key} {value}" for key, value in run.stamps.items())
    named = ", ".join(part for part in (f"``{run_text}``" if run_text else "", stamps) if part)
    lines += [
        f"Made from the sign-off of ``{run.name}`` at {named} (signoff {run.version}, verdict "
        f"{run.verdict}, report SHA-256 ``{run.digest[:16]}``).",
        "",
        "We compare every entry of our TT tables with the same entry of the kit's table. The error "
        "is our value minus the kit's, in ps, and that difference over the magnitude of the kit's "
        "value, in percent. Median and 95th percentile are taken over the absolute error. The "
        "worst is the error of largest magnitude with its sign, so a positive worst means our "
        "table is slower.",
        "",
    ]

    lines += _heading("Median per flavour", "-")
    summaries = {flavour: kit_summaries(kit, flavour) for flavour in flavours}
    lines += rst_table(["Flavour"] + KIT_HEADER,
                    [[flavour] + _kit_cells(summaries[flavour][0]) for flavour in flavours])
    lines += [
        "The median over all points of a flavour is the figure we quote. The percent columns can "
        "run to several hundred percent where the kit's delay is close to zero (slow input slews "
        "into the smallest load), so the worst in ps is the better guide there.",
        "",
    ]

    for flavour in flavours:
        lines += _heading(f"{flavour} flavour", "-")
        lines += rst_table(["Cell", "Table"] + KIT_HEADER,
                        [[base, f"``{table}``"] + _kit_cells(summary)
                         for base, table, summary in summaries[flavour][1]])
        lines += [
            f".. figure:: {images[flavour]}",
            "",
            f"   Error of every {flavour} entry against the kit (generated by {GENERATOR}). "
            f"{clipped[flavour]} entries beyond the axis of the percent panel are drawn in its "
            "end bins.",
            "",
        ]

    lines += _heading("FAx1 SN arcs", "-")
    lines += [
        "Every SN arc of FAx1 is characterised with CON at a share of SN's load, where the kit's tables "
        "put CON at SN's whole load, so each state is compared here on its own: the median size of the "
        "delay error against the kit, in percent, per flavour and table. An arc without a state is the "
        "default arc.",
        "",
    ]
    if "FAx1" in set(kit["base"]):
        states = state_medians(kit, "FAx1", "SN")
        lines += rst_table(["Arc"] + [f"{flavour} {table}" for flavour in flavours for table in DELAY_TABLES],
                           [[f"``{arc}``"] + [f"{medians[(flavour, table)]:.2f}" for flavour in flavours
                                              for table in DELAY_TABLES] for arc, medians in states])
    else:
        lines += ["This sign-off run compared no FAx1 table with the kit, so no state is given.", ""]

    lines += _heading("Tables against ngspice", "-")
    lines += [
        "The sign-off's arcs check reads our TT tables on and between grid points and runs ngspice "
        "there. For a default arc ngspice runs every side state and we compare with the slowest, "
        "because the default table holds the largest state.",
        "",
    ]
    rows = []
    for flavour in flavours:
        for kind in ARC_KINDS:
            group = arcs[(arcs["flavour"] == flavour) & (arcs["kind"] == kind) & ~arcs["companions"]]
            summary = summarise(group["error_pct"], group["error_ps"])
            rows.append([flavour, kind, str(summary.count),
                         f"{summary.median_pct:.2f}", f"{summary.worst_pct:+.2f}",
                         f"{summary.median_ps:.2f}", f"{summary.worst_ps:+.2f}"])
    lines += rst_table(["Flavour", "Kind", "Points", "Median %", "Worst %", "Median ps", "Worst ps"], rows)
    places = companion_places(arcs, flavours)
    if places:
        shares = ", ".join(sorted({f"{table_share(cell):g}" for cell in arcs[arcs["companions"]]["cell"]}))
        lines += [
            "FAx1's SN items are not in that table. The sign-off runs each with CON from bare to SN's "
            f"whole load, and our tables hold CON at {shares} of SN's load, so each table value is "
            "placed in that range instead, at 0 with CON bare and at 1 with CON at SN's whole load, "
            f"where the range is wider than {PLACE_SPAN_PS:g} ps.",
            "",
        ]
        lines += rst_table(["Flavour", "Kind", "Items", "Placed", "Least", "Median", "Greatest"], places)
    return "\n".join(lines).rstrip() + "\n"


# command line

def write_report(signoff: Path, out: Path, run_text: str | None, flavours=FLAVOURS) -> list[Path]:
    kit = read_reference(signoff / "models" / f"reference.{CORNER}.csv", flavours)
    report_path = signoff / "report.json"
    run, arcs = read_report(report_path, flavours)
    if not run.stamps and not run_text:
        raise ReportError(f"{report_path}: holds no time or commit, so --run must name the run")

    out.mkdir(parents=True, exist_ok=True)
    images, clipped, written = {}, {}, []
    for flavour in flavours:
        image = out / f"kit_error_{flavour}.png"
        clipped[flavour] = write_histogram(kit, flavour, image)
        images[flavour] = image.name
        written.append(image)

    text = out / "kit_error.rst"
    text.write_text(rst_text(run, run_text, kit, arcs, images, clipped, flavours))
    return [text] + written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="error of our tables against the kit's and ngspice")
    parser.add_argument("--signoff", required=True, help="sign-off folder holding report.json and models/")
    parser.add_argument("--out", required=True, help="folder for kit_error.rst and its images")
    parser.add_argument("--run", help="names the sign-off run, such as its git commit")
    args = parser.parse_args(argv)
    try:
        written = write_report(Path(args.signoff), Path(args.out), args.run)
    except ReportError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
