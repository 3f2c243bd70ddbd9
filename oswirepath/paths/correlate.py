"""OpenSTA against ngspice on one played-back path: the stage table with both delays, and the path error."""

from __future__ import annotations

import hashlib
import math
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import pandas as pd

from ..cells import kit as kitmod
from ..cells.header import HeaderError, read_header
from . import designs as designmod
from . import pathsim
from . import sta as stamod
from .designs import INPUT_PORT, OUTPUT_PORT, DesignError, flavour_library
from . import owndeck
from .pathsim import PlaybackError
from .spef import network, write_spef
from .sta import PathDeck, Timing, TimingError
from .wires import WireError, WireRC, scenario

RESULT_COLUMNS = ("flavour", "design", "seed", "stages", "group", "length_um", "scenario", "sta_ps", "spice_ps",
                  "error_pct", "worst_stage", "worst_stage_error_ps", "slew_error_worst_pct", "off_table", "retried",
                  "library_digest")


class CorrelateError(Exception):
    pass


@dataclass(frozen=True)
class StageCompare:
    stage: int
    instance: str
    cell: str
    arc: str
    when: str
    edge: str
    input_slew_ps: float
    spice_input_slew_ps: float
    slew_error_pct: float
    load_ff: float
    sta_gate_ps: float
    dcalc_ps: float
    sta_wire_ps: float
    spice_gate_ps: float
    spice_wire_ps: float
    gate_error_ps: float
    wire_error_ps: float
    sta_stage_ps: float
    spice_stage_ps: float
    stage_error_pct: float
    off_table: str


@dataclass(frozen=True)
class PathCompare:
    design: designmod.Design
    stages: list[StageCompare]
    sta_ps: float
    spice_ps: float

    @property
    def error_pct(self) -> float:
        return path_error_pct(self.sta_ps, self.spice_ps)

    @property
    def off_table(self) -> str:
        return "; ".join(f"stage {row.stage} {row.off_table}" for row in self.stages if row.off_table)

    @property
    def worst_stage(self) -> StageCompare:
        return worst_stage(self.stages)

    @property
    def slew_error_worst_pct(self) -> float:
        """The slew error of largest size at the receiving pins, which the launch ramp leaves out."""
        return max((row.slew_error_pct for row in self.stages[1:]), key=abs, default=0.0)


def path_error_pct(sta_ps: float, spice_ps: float) -> float:
    if not (math.isfinite(sta_ps) and math.isfinite(spice_ps)) or spice_ps <= 0:
        raise CorrelateError(f"no path error from STA {sta_ps!r} ps and SPICE {spice_ps!r} ps")
    return (sta_ps - spice_ps) / spice_ps * 100.0


def worst_stage(rows: list[StageCompare]) -> StageCompare:
    """The stage whose whole delay, receiver pin to receiver pin, is furthest from SPICE in ps."""
    if not rows:
        raise CorrelateError("no stages to compare")
    return max(rows, key=lambda row: abs(row.sta_stage_ps - row.spice_stage_ps))


def compare(timing: Timing, arrivals: dict[str, float], slews: dict[str, float]) -> PathCompare:
    """Each stage's STA and SPICE delays. A gate runs from its input pin to its output pin, a wire
    from the driver pin to the receiver pin, and a stage from its input pin to the next input pin."""
    design = timing.design
    start = timing.points[0].arrival_ps
    sta = {point.pin: point.arrival_ps - start for point in timing.points}
    missing = [pin for pin in sta if pin not in arrivals or pin not in slews]
    if missing:
        raise CorrelateError(f"{design.name}: no SPICE arrival at {', '.join(missing)}")

    rows = []
    for index, (stage, row) in enumerate(zip(design.stages, timing.rows)):
        pin_in, pin_out = f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"
        receiver = OUTPUT_PORT if index == len(design.stages) - 1 else \
            f"{design.stages[index + 1].instance}/{design.stages[index + 1].input}"
        spice_gate = arrivals[pin_out] - arrivals[pin_in]
        spice_wire = arrivals[receiver] - arrivals[pin_out]
        sta_stage, spice_stage = sta[receiver] - sta[pin_in], spice_gate + spice_wire
        # a slow ramp into a light load can cross 50% at the output before the input, so a stage
        # delay may be negative; its error is taken over its size
        if spice_stage == 0.0:
            raise CorrelateError(f"{design.name} stage {index + 1}: SPICE stage delay is zero")
        spice_slew = slews[pin_in]
        rows.append(StageCompare(
            row.stage, row.instance, row.cell, f"{row.input}->{row.output}", row.when, row.edge,
            row.input_slew_ps, spice_slew, (row.input_slew_ps - spice_slew) / spice_slew * 100.0, row.load_ff,
            row.gate_ps, row.dcalc_ps, row.wire_ps, spice_gate, spice_wire, row.gate_ps - spice_gate,
            row.wire_ps - spice_wire, sta_stage, spice_stage, (sta_stage - spice_stage) / abs(spice_stage) * 100.0,
            row.off_table))
    return PathCompare(design, rows, sta[OUTPUT_PORT] - sta[INPUT_PORT], arrivals[OUTPUT_PORT] - arrivals[INPUT_PORT])


def library_digest(libraries: Path) -> str:
    """A digest of the three merged flavour libraries."""
    digest = hashlib.sha256()
    for flavour in kitmod.FLAVOURS:
        path = flavour_library(libraries, flavour)
        try:
            digest.update(path.read_bytes())
        except OSError as error:
            raise CorrelateError(f"cannot read {path} ({error})") from None
    return digest.hexdigest()[:16]


def result_row(result: PathCompare, scenario_name: str, digest: str, retried: bool) -> dict:
    design = result.design
    worst = result.worst_stage
    return {"flavour": design.flavour, "design": design.name, "seed": design.seed, "stages": len(design.stages),
            "group": design.wires[0].group, "length_um": design.wires[0].length_um, "scenario": scenario_name,
            "sta_ps": result.sta_ps, "spice_ps": result.spice_ps, "error_pct": result.error_pct,
            "worst_stage": f"{worst.stage} {worst.cell} {worst.arc}",
            "worst_stage_error_ps": worst.sta_stage_ps - worst.spice_stage_ps,
            "slew_error_worst_pct": result.slew_error_worst_pct, "off_table": result.off_table,
            "retried": int(retried), "library_digest": digest}


def format_stages(result: PathCompare) -> str:
    lines = [f"{result.design.name}: STA {result.sta_ps:.3f} ps, SPICE {result.spice_ps:.3f} ps, "
             f"error {result.error_pct:+.2f}%",
             f"{'stage':>5} {'cell':24} {'arc':8} {'edge':4} {'slew STA':>8} {'SPICE':>8} {'gate STA':>9} "
             f"{'dcalc':>8} {'SPICE':>8} {'wire STA':>9} {'SPICE':>8} {'stage %':>8}  off-table"]
    for row in result.stages:
        lines.append(f"{row.stage:>5} {row.cell:24} {row.arc:8} {row.edge:4} {row.input_slew_ps:8.3f} "
                     f"{row.spice_input_slew_ps:8.3f} {row.sta_gate_ps:9.3f} {row.dcalc_ps:8.3f} "
                     f"{row.spice_gate_ps:8.3f} {row.sta_wire_ps:9.3f} {row.spice_wire_ps:8.3f} "
                     f"{row.stage_error_pct:+8.2f}  {row.off_table or '-'}")
    return "\n".join(lines)


def play_one(path: Path, scenario_name: str, libraries: Path, cells: Path, flat: dict[str, Path], out: Path,
             rc: WireRC, kit: kitmod.Kit, log=print) -> tuple[PathCompare, pathsim.Playback, Timing]:
    """Time one design with its deck written, play the deck back and compare stage by stage.

    The design's folder is emptied first, so no table of an earlier run sits beside the new one.
    """
    try:
        design = designmod.read_design(path, lambda flavour: flavour_library(libraries, flavour))
        library = flavour_library(libraries, design.flavour)
        header = read_header(library)
        folder = Path(out) / scenario_name / design.name
        shutil.rmtree(folder, ignore_errors=True)
        files = designmod.write_design_files(design, library, folder)
        plan = designmod.read_wire_plan(files["wires"])
        spef = write_spef(folder / f"{design.name}.spef", design.name, plan, rc, scenario(scenario_name))
        deck = PathDeck((folder / "path").resolve(), Path(flat[design.flavour]).resolve(), kit.models().resolve())
        timing = stamod.time_design(design, library, files["verilog"], files["sdc"], spef, folder, cells, deck)
        shares = (header.slew_lower_threshold_pct_rise / 100.0, header.slew_upper_threshold_pct_rise / 100.0)
        if shares != (header.slew_lower_threshold_pct_fall / 100.0, header.slew_upper_threshold_pct_fall / 100.0):
            raise CorrelateError(f"{library}: rise and fall slew thresholds differ")
        # the spare outputs' copies, as the SPEF that OpenSTA read holds them
        nets = {spare.net for spare in design.spares}
        spares = [(wire, network(wire, rc, scenario(scenario_name))) for wire in plan if wire.net in nets]
        playback = pathsim.play(deck.deck, deck.cells, timing.points, design, header.voltage, header.temperature,
                                timing.arrival_ps, folder / "spice", kit.osdi, log, slew_shares=shares,
                                spares=spares)
        result = compare(timing, playback.arrivals, playback.slews)
    except (DesignError, TimingError, WireError, HeaderError, PlaybackError) as error:
        raise CorrelateError(str(error)) from None
    pd.DataFrame([asdict(row) for row in result.stages]).to_csv(folder / "correlation.csv", index=False,
                                                                float_format="%.6g")
    return result, playback, timing


def read_compare(folder: Path) -> PathCompare:
    """A played-back design's stage table as play_one wrote it, with the path figures of its result row."""
    folder = Path(folder)
    try:
        stages = pd.read_csv(folder / "correlation.csv", dtype={"when": str, "off_table": str}, keep_default_na=False)
        result = pd.read_csv(folder / "result.csv", dtype={"off_table": str}, keep_default_na=False)
    except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise CorrelateError(f"{folder}: no stage table ({error})") from None
    names = [field.name for field in StageCompare.__dataclass_fields__.values()]
    if list(stages.columns) != names or len(result) != 1:
        raise CorrelateError(f"{folder}: stage table or result row garbled")
    rows = [StageCompare(**record) for record in stages.to_dict("records")]
    design = designmod.Design(str(result.loc[0, "design"]), str(result.loc[0, "flavour"]), int(result.loc[0, "seed"]),
                              0.0, (), ())
    return PathCompare(design, rows, float(result.loc[0, "sta_ps"]), float(result.loc[0, "spice_ps"]))


def deck_crosscheck(timing: Timing, playback: pathsim.Playback, library: Path, flat: Path, rc: WireRC,
                    scenario_name: str, kit: kitmod.Kit, folder: Path) -> tuple[float, float]:
    """The output arrival of our own deck of the design, with the same ramp, load and transient, and
    its difference from the write_path_spice deck's in percent."""
    design = timing.design
    first, last = timing.points[0], timing.points[-1]
    measures = [("arrival0", first.pin, first.edge), ("arrival1", last.pin, last.edge)]
    # our deck runs as the playback ran, with Gear and half the limit where the playback needed them
    def deck_for(limit: float, gear: bool) -> str:
        return owndeck.deck_text(design, library, Path(flat).resolve(), kit.models(), rc, scenario(scenario_name),
                                 playback.vdd, playback.temp_c, first.edge, first.slew_ps,
                                 pathsim.stop_ps(timing.arrival_ps), limit, measures, gear or playback.retried)

    limit = pathsim.LIMIT_PS / 2 if playback.retried else pathsim.LIMIT_PS
    try:
        run = pathsim.run_transient(deck_for, folder, "own", kit.osdi, f"{design.name} own deck", limit)
        arrival = pathsim.parse_arrivals(run.output, [first, last], f"{design.name} own deck")[last.pin]
    except (owndeck.OwnDeckError, PlaybackError, WireError) as error:
        raise CorrelateError(str(error)) from None
    return arrival, abs(arrival - playback.arrival_ps) / playback.arrival_ps * 100.0
