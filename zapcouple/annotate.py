# ---------------------------------------------------------------------------
# annotate.py : crosstalk SDF and pin slews timed in OpenSTA
# ---------------------------------------------------------------------------

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .liberty import read_units
from .sta import DESIGN, REPORT_DIGITS, TEMPLATES, StaError, TimedPath, point, read_report, run_sta
from .structure import finite_number
from .verdicts import Outcome

# ---------------------------------------------------------------------------
# Limits and formats
# ---------------------------------------------------------------------------

READBACK_LIMIT_PS       = 0.01
RECEIVER_DELAY_LIMIT_PS = 2.0
SDF_DECIMALS            = 4
VIEWS                   = ("structure.v", "structure.spef", "structure.sdc")


class AnnotateError(Exception):
    pass


# ---------------------------------------------------------------------------
# Victim path runs
# ---------------------------------------------------------------------------

def receiver_pin(case):
    return f"receiver/{case.bench.path_pin}"


def driver_pin(case):
    return f"driver/{case.bench.output}"


def victim_paths(folder, liberty, case, label, edges, sdf=None, slews=None):
    """Min and max victim paths for each input edge: edge -> {"min": TimedPath, "max": TimedPath}."""
    folder = Path(folder)
    missing = [name for name in VIEWS if not (folder / name).is_file()]
    for extra in (sdf, slews):
        if extra is not None and not Path(extra).is_file():
            missing.append(str(extra))
    if missing:
        raise StaError(f"{folder}: {', '.join(missing)} missing, so OpenSTA was not run")
    time_ps, load_ff = read_units(liberty)

    reports = {edge: folder / f"{label}_{edge}.rpt" for edge in edges}
    script = folder / f"{label}.tcl"
    script.write_text(TEMPLATES.get_template("annotated.tcl").render(
        liberty=Path(liberty).resolve(), verilog=VIEWS[0], spef=VIEWS[1], sdc=VIEWS[2],
        sdf=Path(sdf).resolve() if sdf else None, slews=Path(slews).resolve() if slews else None,
        paths=[(edge, report.name) for edge, report in reports.items()], digits=REPORT_DIGITS))
    for report in reports.values():
        report.unlink(missing_ok=True)
    run_sta(script, folder)

    found = {}
    for edge, report in reports.items():
        paths = read_report(report, time_ps, load_ff)
        expected = dataclasses.replace(case, edge=edge)
        for path in paths.values():
            # edge at the receiver pin and at the output against the cell's sense
            for pin, wanted in ((receiver_pin(case), expected.pin_edge), ("vout", expected.output_edge)):
                if path.edge(pin) != wanted:
                    raise StaError(f"{report}: {pin} has a {path.edge(pin)} edge on the {path.kind} "
                                   f"path from a vin {edge}, where {wanted} was expected")
        found[edge] = paths
    return found


def quiet_victim_paths(folder, liberty, case, label="quiet_victim"):
    """Quiet victim paths of both input edges, to the report's 0.001 ps."""
    return victim_paths(folder, liberty, case, label, ("rise", "fall"))


# ---------------------------------------------------------------------------
# Quiet interconnect delay
# ---------------------------------------------------------------------------

def quiet_interconnect(paths, case):
    """Wire delay from the driver output to the receiver pin, keyed by the pin edge.

    paths maps ("vin", edge) to path points for both input edges, as sta.quiet_paths
    returns them or as quiet_points gives them from quiet_victim_paths.
    """
    delays = {}
    for edge in ("rise", "fall"):
        if ("vin", edge) not in paths:
            raise StaError(f"{case.name}: no quiet vin {edge} path")
        points = paths[("vin", edge)]
        pin_edge = dataclasses.replace(case, edge=edge).pin_edge
        delays[pin_edge] = point(points, receiver_pin(case)).arrival_ps - point(points, driver_pin(case)).arrival_ps
    return delays


def quiet_points(victim, kind="max"):
    """("vin", edge) -> points of quiet_victim_paths, the shape quiet_interconnect takes."""
    return {("vin", edge): paths[kind].points for edge, paths in victim.items()}


# ---------------------------------------------------------------------------
# SDF
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Triple:
    min_ps: float
    typ_ps: float
    max_ps: float

    def values(self):
        return (self.min_ps, self.typ_ps, self.max_ps)


@dataclass(frozen=True)
class Annotation:
    rise: Triple
    fall: Triple

    def triple(self, edge):
        return self.rise if edge == "rise" else self.fall


def interconnect_annotation(case, quiet, delta_same_ps, delta_opposite_ps):
    """Quiet wire delays with the crosstalk deltas on the case's pin edge."""
    values = {"delta_same": delta_same_ps, "delta_opposite": delta_opposite_ps}
    values.update({f"quiet {edge}": quiet.get(edge) for edge in ("rise", "fall")})
    refused = [f"{name} {value!r}" for name, value in values.items() if not finite_number(value)]
    if refused:
        raise AnnotateError(f"{case.name}: not finite, so no SDF is written: {', '.join(refused)}")
    triples = {edge: Triple(quiet[edge], quiet[edge], quiet[edge]) for edge in ("rise", "fall")}
    typical = quiet[case.pin_edge]
    triples[case.pin_edge] = Triple(typical + delta_same_ps, typical, typical + delta_opposite_ps)
    return Annotation(triples["rise"], triples["fall"])


def sdf_text(case, annotation):
    values = [value for edge in ("rise", "fall") for value in annotation.triple(edge).values()]
    if not all(finite_number(value) for value in values):
        raise AnnotateError(f"{case.name}: SDF values {values} are not all finite")

    def triple(edge):
        return "(" + ":".join(f"{value:.{SDF_DECIMALS}f}" for value in annotation.triple(edge).values()) + ")"

    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{DESIGN}")',
        '  (PROGRAM "zapcouple")',
        "  (DIVIDER /)",
        "  (TIMESCALE 1ps)",
        "  (CELL",
        f'    (CELLTYPE "{DESIGN}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
        f"        (INTERCONNECT {driver_pin(case)} {receiver_pin(case)} {triple('rise')} {triple('fall')})",
        "      )",
        "    )",
        "  )",
        ")",
    ]
    return "\n".join(lines) + "\n"


def write_sdf(case, annotation, path):
    Path(path).write_text(sdf_text(case, annotation))
    return path


# ---------------------------------------------------------------------------
# Receiver pin slews
# ---------------------------------------------------------------------------

def slew_text(case, slew_same_ps, slew_opposite_ps, time_ps):
    """set_assigned_transition lines in the Liberty's time unit, time_ps picoseconds."""
    values = {"slew_same": slew_same_ps, "slew_opposite": slew_opposite_ps}
    refused = [f"{name} {value!r}" for name, value in values.items() if not finite_number(value) or value <= 0]
    if refused:
        raise AnnotateError(f"{case.name}: not a positive slew, so no slew file is written: {', '.join(refused)}")
    if not finite_number(time_ps) or time_ps <= 0:
        raise AnnotateError(f"time unit of {time_ps!r} ps is not positive")
    return TEMPLATES.get_template("slews.tcl").render(
        pin=receiver_pin(case), edge=case.pin_edge,
        slews=[("min", f"{slew_same_ps / time_ps:.9g}"), ("max", f"{slew_opposite_ps / time_ps:.9g}")])


def write_slews(case, liberty, slew_same_ps, slew_opposite_ps, path):
    Path(path).write_text(slew_text(case, slew_same_ps, slew_opposite_ps, read_units(liberty)[0]))
    return path


# ---------------------------------------------------------------------------
# Annotated timing
# ---------------------------------------------------------------------------

@dataclass
class AnnotatedTiming:
    case: object
    min_path: TimedPath
    max_path: TimedPath

    def path(self, kind):
        return self.min_path if kind == "min" else self.max_path

    def arrival_ps(self, kind):
        return point(self.path(kind).points, "vout").arrival_ps

    def pin(self, kind):
        return point(self.path(kind).points, receiver_pin(self.case))

    def receiver_delay_ps(self, kind):
        return self.arrival_ps(kind) - self.pin(kind).arrival_ps

    @property
    def min_arrival_ps(self):
        return self.arrival_ps("min")

    @property
    def max_arrival_ps(self):
        return self.arrival_ps("max")


def annotated_timing(folder, liberty, case, sdf, slews=None, label="annotated"):
    """Victim path of the case's input edge after read_sdf and, when given, the pin slews.

    Without slews this is the delay-only timing; with the study SDF it is the
    path-aligned timing. Each call needs its own label in a shared folder.
    """
    if sdf is None:
        raise StaError(f"{case.name}: annotated timing needs an SDF")
    paths = victim_paths(folder, liberty, case, label, (case.edge,), sdf=sdf, slews=slews)[case.edge]
    return AnnotatedTiming(case, paths["min"], paths["max"])


# ---------------------------------------------------------------------------
# SDF read-back check
# ---------------------------------------------------------------------------

def sdf_readback(folder, liberty, case, annotation, sdf, label="readback"):
    """Net delay of each pin edge in OpenSTA's min and max paths against the values written."""
    def written(edge, kind):
        return getattr(annotation.triple(edge), f"{kind}_ps")

    # swapped triples only show where rise and fall differ
    alike = [kind for kind in ("min", "max")
             if not abs(written("rise", kind) - written("fall", kind)) > READBACK_LIMIT_PS]
    if alike:
        return Outcome("sdf_readback", False,
                       f"rise and fall {' and '.join(alike)} values lie within {READBACK_LIMIT_PS} ps of "
                       "each other, so a swap of the triples would pass unseen")

    paths = victim_paths(folder, liberty, case, label, ("rise", "fall"), sdf=sdf)
    faults, found = [], []
    for edge, pair in paths.items():
        pin_edge = dataclasses.replace(case, edge=edge).pin_edge
        for kind in ("min", "max"):
            points = pair[kind].points
            delay = point(points, receiver_pin(case)).arrival_ps - point(points, driver_pin(case)).arrival_ps
            value = written(pin_edge, kind)
            found.append(f"{pin_edge} {kind} {delay:.3f}")
            if not abs(delay - value) <= READBACK_LIMIT_PS:
                faults.append(f"{pin_edge} {kind} net delay {delay:.4f} ps in OpenSTA, {value:.4f} ps written")
    detail = "; ".join(faults) if faults else (
        f"net delays {', '.join(found)} ps as written, within {READBACK_LIMIT_PS} ps")
    return Outcome("sdf_readback", not faults, detail)


# ---------------------------------------------------------------------------
# Receiver delay at the assigned slew
# ---------------------------------------------------------------------------

# path kind -> sweep whose pin extreme it is compared with
RECEIVER_SWEEPS = {"max": "opposite", "min": "same"}


def receiver_gap(spice_ps, out_crossings):
    """Why an ngspice run has no receiver delay to compare, or None when it has one.

    vout must cross once, after the last crossing of the pin. A receiver that filtered a pin bump
    lets vout cross first, and a propagated noise event leaves several vout crossings."""
    if out_crossings != 1:
        return f"vout crossed {out_crossings} times"
    if not spice_ps > 0:
        return "vout crossed first"
    return None


@dataclass(frozen=True)
class ReceiverDelay:
    kind: str
    sta_ps: float
    spice_ps: float
    out_crossings: int = 1      # vout crossings in the ngspice run

    def __post_init__(self):
        if not (finite_number(self.sta_ps) and finite_number(self.spice_ps)):
            raise AnnotateError(f"{self.kind} receiver delay of {self.sta_ps!r} ps in OpenSTA and "
                                f"{self.spice_ps!r} ps in ngspice: not both finite numbers")

    @property
    def gap(self):
        return receiver_gap(self.spice_ps, self.out_crossings)

    @property
    def difference_ps(self):
        """OpenSTA less ngspice, or None where the run has no receiver delay to compare."""
        return None if self.gap else self.sta_ps - self.spice_ps


def receiver_delays(timing, sweeps):
    """Receiver delay of the annotated min and max paths in OpenSTA and in ngspice.

    sweeps is the crosstalk.CaseCrosstalk of the case. ngspice's receiver delay is
    taken in the run of the pin extreme of the matching sweep (delta_same for min,
    delta_opposite for max), the run whose pin delta and slew were annotated.
    """
    delays = {}
    for kind, direction in RECEIVER_SWEEPS.items():
        extreme = sweeps.extreme(direction, "pin_ps")
        delays[kind] = ReceiverDelay(kind, timing.receiver_delay_ps(kind), extreme.path_ps - extreme.pin_ps,
                                     extreme.out_crossings)
    return delays


def receiver_delay_check(delays):
    """receiver_delays of the gated timing held to the limit, kind by kind."""
    faults, found = [], []
    for kind in RECEIVER_SWEEPS:
        if kind not in delays:
            faults.append(f"no {kind} receiver delay")
            continue
        delay = delays[kind]
        found.append(f"{kind} {delay.sta_ps:.2f} against {delay.spice_ps:.2f}")
        if delay.gap:
            faults.append(f"{kind} receiver delay not compared: {delay.gap} in the ngspice run")
            continue
        if not abs(delay.difference_ps) <= RECEIVER_DELAY_LIMIT_PS:
            faults.append(f"{kind} receiver delay {delay.sta_ps:.3f} ps in OpenSTA, "
                          f"{delay.spice_ps:.3f} ps in ngspice")
    detail = "; ".join(faults) if faults else (
        f"receiver delay {', '.join(found)} ps, within {RECEIVER_DELAY_LIMIT_PS} ps")
    return Outcome("receiver_delay", not faults, detail)
