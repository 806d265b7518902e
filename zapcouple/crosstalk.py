# ---------------------------------------------------------------------------
# crosstalk.py : alignment sweeps and glitch runs of one case
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import measures, structure
from .runner import (KIT_ENV, NgspiceError, abort_reason, check_interrupt, end_with_caller, parse_measures,
                     place_spiceinit, worker_folder)

# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------

COARSE_POINTS   = 21
REFINE_DIVISORS = (4, 16)       # of the coarse step, one round each
REFINE_SIDE     = 3             # new points on each side of the worst
WIDEN_STEPS     = 10            # coarse steps added once on the side of an edge worst
SAME_KEY_PS     = 1e-6          # alignments closer than this are one point

DIRECTIONS = ("same", "opposite")
HELD       = ("low", "high")

# the extreme that each sweep looks for: pin and path arrival, least or greatest
PICKS = {"same": "least", "opposite": "greatest"}


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    alignment_ps: float
    pin_ps: float           # victim input to the last crossing at the receiver pin
    path_ps: float          # victim input to the last crossing at the receiver output
    pin_slew_ps: float      # slew of the final edge at the receiver pin
    crossings: int          # delay threshold crossings at the receiver pin
    out_crossings: int      # delay threshold crossings at the receiver output


@dataclass(frozen=True)
class Glitch:
    held: str
    peak_mv: float
    width_ps: float
    out_mv: float
    crossings: int


@dataclass
class Sweep:
    direction: str
    points: list            # Point, sorted by alignment
    low_ps: float
    high_ps: float
    step_ps: float          # coarse step
    widened: list = field(default_factory=list)     # sides widened once
    edges: list = field(default_factory=list)       # extremes still on the window edge


# ---------------------------------------------------------------------------
# Worst point
# ---------------------------------------------------------------------------

def worst(points, key, pick):
    """Point with the least or greatest value of key; a tie goes to the earlier alignment."""
    if not points:
        raise SweepError("no point to pick a worst from")
    if pick not in ("least", "greatest"):
        raise ValueError(f"pick '{pick}' is neither least nor greatest")
    sign = 1.0 if pick == "least" else -1.0
    for entry in points:
        if not math.isfinite(getattr(entry, key)):
            raise SweepError(f"{key} at {entry.alignment_ps:g} ps is not finite")
    return min(points, key=lambda entry: (sign * getattr(entry, key), entry.alignment_ps))


# ---------------------------------------------------------------------------
# Window and refinement
# ---------------------------------------------------------------------------

def window(quiet_delay_ps, quiet_slew_ps, aggressor_delay_ps, aggressor_slew_ps, ramp_share):
    """Centre and half span of the sweep, in alignment.

    The centre puts the aggressor's far-end delay crossing on the victim's quiet one,
    and the half span is the sum of both full transitions.
    """
    values = (quiet_delay_ps, quiet_slew_ps, aggressor_delay_ps, aggressor_slew_ps, ramp_share)
    if not all(structure.finite_number(value) for value in values):
        raise SweepError(f"window inputs {values} are not all finite numbers")
    if quiet_slew_ps <= 0 or aggressor_slew_ps <= 0 or ramp_share <= 0:
        raise SweepError(f"window inputs {values} hold a slew or share that is not positive")
    centre = quiet_delay_ps - aggressor_delay_ps
    span = (quiet_slew_ps + aggressor_slew_ps) / ramp_share
    return centre, span


def coarse_alignments(centre, span, count=COARSE_POINTS):
    if count < 2:
        raise SweepError(f"a sweep of {count} point cannot span a window")
    step = 2.0 * span / (count - 1)
    return [centre - span + k * step for k in range(count)], step


def key(alignment):
    return round(alignment / SAME_KEY_PS)


def new_alignments(candidates, done, low, high):
    """Candidates inside the window that have not run, each once, in order."""
    seen = {key(value) for value in done}
    fresh = []
    for value in candidates:
        if low - SAME_KEY_PS <= value <= high + SAME_KEY_PS and key(value) not in seen:
            seen.add(key(value))
            fresh.append(value)
    return fresh


def around(centre, step, divisor, side=REFINE_SIDE):
    fine = step / divisor
    return [centre + k * fine for k in range(-side, side + 1) if k]


def on_edge(entry, low, high):
    return abs(entry.alignment_ps - low) <= SAME_KEY_PS or abs(entry.alignment_ps - high) <= SAME_KEY_PS


def sweep(measure, direction, centre, span, report=None):
    """Coarse points, one widening, then two rounds for the pin and the path extremes.

    measure takes a list of alignments and returns their Points. Each round spans the
    interval on both sides of the current worst, so a peak just before the next coarse
    point is reached. report, when given, is called after every round with its name,
    the points it added and the points so far.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"aggressor direction '{direction}' is neither same nor opposite")
    pick = PICKS[direction]

    def done(name, added):
        if report is not None:
            report(name, added, len(points))

    alignments, step = coarse_alignments(centre, span)
    low, high = alignments[0], alignments[-1]
    points = {}
    take(points, measure, alignments)
    done("coarse", len(alignments))

    # widen once on the side of an edge worst
    widened = []
    for figure in ("pin_ps", "path_ps"):
        extreme = worst(list(points.values()), figure, pick)
        for side, edge in (("low", low), ("high", high)):
            if abs(extreme.alignment_ps - edge) <= SAME_KEY_PS and side not in widened:
                widened.append(side)
    extra = []
    if "low" in widened:
        extra += [low - k * step for k in range(WIDEN_STEPS, 0, -1)]
        low -= WIDEN_STEPS * step
    if "high" in widened:
        extra += [high + k * step for k in range(1, WIDEN_STEPS + 1)]
        high += WIDEN_STEPS * step
    if extra:
        take(points, measure, extra)
        done(f"widened {' and '.join(widened)}", len(extra))

    # refinement, the first round from the worst coarse point
    coarse = list(points.values())
    for figure in ("pin_ps", "path_ps"):
        for number, divisor in enumerate(REFINE_DIVISORS, 1):
            extreme = worst(coarse if number == 1 else list(points.values()), figure, pick)
            fresh = new_alignments(around(extreme.alignment_ps, step, divisor), points_alignments(points),
                                   low, high)
            if fresh:
                take(points, measure, fresh)
            done(f"{figure[:-3]} round {number}", len(fresh))

    ordered = sorted(points.values(), key=lambda entry: entry.alignment_ps)
    edges = [figure for figure in ("pin_ps", "path_ps")
             if on_edge(worst(ordered, figure, pick), low, high)]
    return Sweep(direction, ordered, low, high, step, widened, edges)


def take(points, measure, alignments):
    """Measure alignments into points; each must come back once, at its own alignment."""
    measured = measure(alignments)
    wanted = sorted(key(value) for value in alignments)
    if sorted(key(entry.alignment_ps) for entry in measured) != wanted:
        raise SweepError(f"{len(alignments)} alignments were asked for and {len(measured)} points "
                         "came back, or at other alignments")
    points.update({key(entry.alignment_ps): entry for entry in measured})


def points_alignments(points):
    return [entry.alignment_ps for entry in points.values()]


# ---------------------------------------------------------------------------
# Run commands
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Everything one case's session needs, in plain values."""
    case: object
    thresholds: object
    vdd: float
    step_ps: float
    quiet_stop_ps: float        # window end of the quiet run, from the input ramp start
    quiet: dict                 # quiet_delay, quiet_slew, quiet_path, quiet_half in ps
    centres: dict               # direction -> (centre, span) in ps

    @property
    def ramp_ps(self):
        return self.case.slew_ps / self.thresholds.ramp_share


def far_node():
    return structure.node_name("victim", structure.SEGMENTS)


def crossing_lines(tag, level, node=None, name="crossings"):
    # count the samples between which the node passes the delay threshold
    return [
        f"let cross_v = v({node or far_node()}) - {level:.6g}",
        "let cross_n = length(cross_v)",
        "let cross_p = cross_v[0,cross_n-2] * cross_v[1,cross_n-1]",
        "let cross_b = cross_p lt 0",
        f"let {name}{tag} = mean(cross_b) * length(cross_b)",
        f"print {name}{tag}",
    ]


def delay_level(thresholds, edge, vdd):
    return (thresholds.delay_rise if edge == "rise" else thresholds.delay_fall) * vdd


def source_lines(victim_start, ramp, victim_levels, aggressor_start, aggressor_levels):
    values = {
        "vfrom": f"{victim_levels[0]:g}", "vto": f"{victim_levels[1]:g}",
        "tstart": f"{victim_start:.12g}p", "tend": f"{victim_start + ramp:.12g}p",
        "afrom": f"{aggressor_levels[0]:g}", "ato": f"{aggressor_levels[1]:g}",
        "astart": f"{aggressor_start:.12g}p", "aend": f"{aggressor_start + ramp:.12g}p",
    }
    return [f"alterparam {name}={value}" for name, value in values.items()] + ["reset"]


def point_stop(plan, direction, alignment):
    centre, _ = plan.centres[direction]
    victim_start = structure.START_PS + max(0.0, -alignment)
    return victim_start, structure.whole_ps(victim_start + plan.quiet_stop_ps + max(0.0, alignment - centre))


def point_commands(plan, direction, alignment, tag):
    """Alter, run and measure one alignment; names carry the tag."""
    case, thresholds, vdd = plan.case, plan.thresholds, plan.vdd
    victim_start, stop = point_stop(plan, direction, alignment)
    victim_levels = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
    far = far_node()
    middle = delay_level(thresholds, case.pin_edge, vdd)
    beyond = measures.far_threshold(case.pin_edge, thresholds) * vdd
    lines = source_lines(victim_start, plan.ramp_ps, victim_levels, victim_start + alignment,
                         structure.aggressor_levels(case, direction, vdd))
    lines += [
        f"tran {plan.step_ps:.6g}p {stop:.0f}p",
        "meas tran " + measures.delay(f"pin{tag}", "vin", case.edge, far, case.pin_edge, thresholds, vdd),
        "meas tran " + measures.delay(f"path{tag}", "vin", case.edge, "vout", case.output_edge,
                                      thresholds, vdd),
        f"meas tran last{tag} when v({far})={middle:.6g} {case.pin_edge}=last",
        f"meas tran beyond{tag} when v({far})={beyond:.6g} {case.pin_edge}=1 td=$&last{tag}",
    ]
    lines += crossing_lines(tag, middle)
    lines += crossing_lines(tag, delay_level(thresholds, case.output_edge, vdd), "vout", "outcross")
    lines += [f"meas tran far{tag} find v({far}) at={stop:.0f}p",
              f"meas tran out{tag} find v(vout) at={stop:.0f}p",
              "destroy all"]
    names = [f"{name}{tag}" for name in ("pin", "path", "last", "beyond", "crossings", "outcross", "far", "out")]
    return lines, names


def held_commands(plan, held, tag):
    """Victim switching in the quiet window with the aggressor input held at one rail."""
    if held not in HELD:
        raise ValueError(f"held state '{held}' is neither low nor high")
    case, thresholds, vdd = plan.case, plan.thresholds, plan.vdd
    level = vdd if held == "high" else 0.0
    start = structure.START_PS
    stop = structure.whole_ps(start + plan.quiet_stop_ps)
    far = far_node()
    victim_levels = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
    lines = source_lines(start, plan.ramp_ps, victim_levels, start, (level, level))
    lines += [
        f"tran {plan.step_ps:.6g}p {stop:.0f}p",
        "meas tran " + measures.delay(f"pin{tag}", "vin", case.edge, far, case.pin_edge, thresholds, vdd),
        f"meas tran far{tag} find v({far}) at={stop:.0f}p",
        f"meas tran out{tag} find v(vout) at={stop:.0f}p",
        "destroy all",
    ]
    return lines, [f"{name}{tag}" for name in ("pin", "far", "out")]


def glitch_commands(plan, held, tag):
    case, thresholds, vdd = plan.case, plan.thresholds, plan.vdd
    victim_input, aggressor = structure.held_levels(case, held, vdd)
    start = structure.START_PS
    stop = structure.whole_ps(start + plan.quiet_stop_ps)
    far = far_node()
    middle = (thresholds.delay_rise + thresholds.delay_fall) / 2 * vdd
    rail_high = held == "high"
    out_high = rail_high if case.bench.sense == "positive" else not rail_high
    lines = source_lines(start, plan.ramp_ps, (victim_input, victim_input), start, aggressor)
    lines.append(f"tran {plan.step_ps:.6g}p {stop:.0f}p")
    if rail_high:
        lines += [f"meas tran extreme{tag} min v({far}) from={start:.12g}p",
                  f"let half{tag} = ({vdd:g} + extreme{tag}) / 2",
                  f"meas tran width{tag} trig v({far}) val=$&half{tag} fall=1 "
                  f"targ v({far}) val=$&half{tag} rise=last"]
    else:
        lines += [f"meas tran extreme{tag} max v({far}) from={start:.12g}p",
                  f"let half{tag} = extreme{tag} / 2",
                  f"meas tran width{tag} trig v({far}) val=$&half{tag} rise=1 "
                  f"targ v({far}) val=$&half{tag} fall=last"]
    lines.append(f"meas tran output{tag} {'min' if out_high else 'max'} v(vout) from={start:.12g}p")
    lines += crossing_lines(tag, middle)
    lines += [f"meas tran far{tag} find v({far}) at={stop:.0f}p",
              f"meas tran out{tag} find v(vout) at={stop:.0f}p",
              "destroy all"]
    names = [f"{name}{tag}" for name in ("extreme", "width", "output", "crossings", "far", "out")]
    return lines, names


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

def settle_fault(what, value, rail, vdd):
    limit = structure.settle_limit_v(vdd)
    if not abs(value - rail) <= limit:
        return (f"{what} is at {value:.4g} V at the end of the window, "
                f"more than {limit * 1000:.3g} mV from {rail:g} V")
    return None


def count(value, name):
    if not math.isfinite(value) or value < 0 or abs(value - round(value)) > 1e-6:
        raise SweepError(f"{name} = {value!r} is not a count")
    return int(round(value))


def edge_settle_faults(plan, values, tag):
    """Receiver pin and output of a run with a victim edge, against their final rails."""
    case, vdd = plan.case, plan.vdd
    return [fault for fault in (
        settle_fault("the receiver pin", values[f"far{tag}"], vdd if case.pin_edge == "rise" else 0.0, vdd),
        settle_fault("vout", values[f"out{tag}"], vdd if case.output_edge == "rise" else 0.0, vdd))
        if fault]


def read_point(plan, alignment, values, tag):
    case = plan.case
    faults = edge_settle_faults(plan, values, tag)
    if faults:
        raise SweepError(f"{case.name} at alignment {alignment:g} ps: " + "; ".join(faults))
    half = (values[f"beyond{tag}"] - values[f"last{tag}"]) * 1e12
    if not half > 0:
        raise SweepError(f"{case.name} at alignment {alignment:g} ps: the final edge takes {half:g} ps")
    return Point(alignment, values[f"pin{tag}"] * 1e12, values[f"path{tag}"] * 1e12,
                 final_edge_slew(half, plan.quiet), count(values[f"crossings{tag}"], f"crossings{tag}"),
                 count(values[f"outcross{tag}"], f"outcross{tag}"))


def read_held(plan, held, values, tag):
    """Victim pin arrival (ps) of a held run; the pin and the output must settle."""
    faults = edge_settle_faults(plan, values, tag)
    if faults:
        raise SweepError(f"{plan.case.name} with the aggressor input held {held}: " + "; ".join(faults))
    return values[f"pin{tag}"] * 1e12


def final_edge_slew(half_ps, quiet):
    """Slew of the final edge at the receiver pin.

    The half of the final edge beyond the delay threshold (last delay crossing to the
    first slew threshold crossing after it) is scaled by the quiet run's slew over its
    own half. A clean edge gives the quiet slew, and a bump that stays between the
    thresholds is not counted, because the last slew threshold crossing before it lies
    on the edge that the bump interrupted.
    """
    if not quiet["quiet_half"] > 0:
        raise SweepError(f"quiet half edge {quiet['quiet_half']!r} ps is not positive")
    return quiet["quiet_slew"] * half_ps / quiet["quiet_half"]


def read_glitch(plan, held, values, tag):
    vdd = plan.vdd
    rail = vdd if held == "high" else 0.0
    out_high = (held == "high") if plan.case.bench.sense == "positive" else held != "high"
    faults = [fault for fault in (
        settle_fault("the receiver pin", values[f"far{tag}"], rail, vdd),
        settle_fault("vout", values[f"out{tag}"], vdd if out_high else 0.0, vdd)) if fault]
    if faults:
        raise SweepError(f"{plan.case.name} glitch held {held}: " + "; ".join(faults))
    peak = abs(values[f"extreme{tag}"] - rail) * 1000
    out = abs(values[f"output{tag}"] - (vdd if out_high else 0.0)) * 1000
    return Glitch(held, peak, values[f"width{tag}"] * 1e12, out, count(values[f"crossings{tag}"],
                                                                      f"crossings{tag}"))


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed one block of commands at a time.

    Every command sent is kept, and the replay deck holds them all in a control
    block, so ngspice -b on it repeats the session.
    """

    def __init__(self, name, deck_text, work_dir, kit):
        self.folder = worker_folder(work_dir)
        place_spiceinit(self.folder, kit)
        self.name = name
        self.deck_text = deck_text
        self.netlist = self.folder / f"{name}.cir"
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.netlist.write_text(deck_text)
        self.sent = []
        self.transcript = []
        self.blocks = 0
        self.core_seconds = None
        environment = dict(os.environ)
        environment.update(KIT_ENV)
        environment["PDK_ROOT"] = str(kit.root.parent)
        environment["OMP_NUM_THREADS"] = "1"
        self.started = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-p", self.netlist.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, env=environment,
                                        preexec_fn=end_with_caller())

    def run(self, lines, names):
        """Send one block and return its measures (SI) once its end mark comes back."""
        self.blocks += 1
        mark = f"zapcouple_block_{self.blocks}_done"
        block = lines + [f"echo {mark}"]
        self.sent += block
        try:
            self.process.stdin.write("\n".join(block) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail(f"ngspice closed its input before block {self.blocks}")
        received = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            received.append(line)
        else:
            self.transcript += received
            self.close()
            check_interrupt("".join(received), self.deck, self.process.returncode)
            reason = abort_reason("".join(received))
            self.fail(f"ngspice ended before block {self.blocks} was done"
                      + (f", after the analysis aborted: {reason}" if reason else ""))
        self.transcript += received
        try:
            return parse_measures("".join(received), names, self.deck, self.log)
        except NgspiceError:
            self.save()
            raise

    def fail(self, message):
        self.close()
        raise NgspiceError(message, self.deck, self.log)

    def save(self):
        replay = "".join(f"{line}\n" for line in self.sent)
        self.deck.write_text(self.deck_text.replace("\n.endc\n", "\n" + replay + ".endc\n", 1))
        self.log.write_text("".join(self.transcript))

    def close(self):
        """End the process once; returns the core-seconds that it used."""
        if self.core_seconds is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.transcript += self.process.stdout.readlines()
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.core_seconds = usage.ru_utime + usage.ru_stime
            self.save()
        return self.core_seconds


# ---------------------------------------------------------------------------
# One case
# ---------------------------------------------------------------------------

@dataclass
class CaseCrosstalk:
    case: object
    quiet: dict
    sweeps: dict                # direction -> Sweep
    glitches: dict              # held -> Glitch
    held: dict                  # aggressor input level -> victim pin arrival (ps), victim switching
    core_seconds: float
    deck: Path
    log: Path

    @property
    def runs(self):
        return sum(len(entry.points) for entry in self.sweeps.values()) + len(self.glitches) + len(self.held)

    def extreme(self, direction, figure):
        return worst(self.sweeps[direction].points, figure, PICKS[direction])

    @property
    def crossings(self):
        counts = [entry.crossings for sweep in self.sweeps.values() for entry in sweep.points]
        return max(counts + [entry.crossings for entry in self.glitches.values()])

    def extremes(self):
        """(figure prefix, direction, Point) of the pin and path extremes of each sweep."""
        return [(prefix, direction, self.extreme(direction, figure)) for direction in DIRECTIONS
                for prefix, figure in (("delta", "pin_ps"), ("path", "path_ps"))]

    @property
    def propagated_noise(self):
        return sum(1 for _, _, entry in self.extremes() if entry.out_crossings > 1)

    @property
    def edge_reasons(self):
        return [f"{direction} {figure[:-3]} worst on the window edge"
                for direction, entry in self.sweeps.items() for figure in entry.edges]

    def figures(self):
        """Figure name -> value (ps, mV or a count)."""
        quiet = self.quiet["quiet_delay"]
        values = {}
        for direction in DIRECTIONS:
            pin = self.extreme(direction, "pin_ps")
            path = self.extreme(direction, "path_ps")
            values.update({
                f"delta_{direction}": pin.pin_ps - quiet,
                f"delta_{direction}_alignment": pin.alignment_ps,
                f"delta_{direction}_slew": pin.pin_slew_ps,
                f"path_{direction}": path.path_ps,
                f"path_{direction}_alignment": path.alignment_ps,
                f"path_{direction}_pin_delta": path.pin_ps - quiet,
                f"path_{direction}_pin_slew": path.pin_slew_ps,
                f"sweep_points_{direction}": len(self.sweeps[direction].points),
            })
        for held in HELD:
            entry = self.glitches[held]
            values.update({f"glitch_peak_{held}": entry.peak_mv, f"glitch_width_{held}": entry.width_ps,
                           f"glitch_out_{held}": entry.out_mv})
        values["crossings"] = self.crossings
        for prefix, direction, entry in self.extremes():
            values[f"{prefix}_{direction}_pin_crossings"] = entry.crossings
            values[f"{prefix}_{direction}_out_crossings"] = entry.out_crossings
        values["propagated_noise"] = self.propagated_noise
        values["held_low_delay"] = self.held["low"]
        values["held_high_delay"] = self.held["high"]
        values["held_offset"] = self.held["high"] - self.held["low"]
        return values


def figure_names():
    """Names of CaseCrosstalk.figures, in its order."""
    names = []
    for direction in DIRECTIONS:
        names += [f"delta_{direction}", f"delta_{direction}_alignment", f"delta_{direction}_slew",
                  f"path_{direction}", f"path_{direction}_alignment", f"path_{direction}_pin_delta",
                  f"path_{direction}_pin_slew", f"sweep_points_{direction}"]
    names += [f"glitch_{part}_{held}" for held in HELD for part in ("peak", "width", "out")]
    names.append("crossings")
    names += [f"{prefix}_{direction}_{end}_crossings" for direction in DIRECTIONS for prefix in ("delta", "path")
              for end in ("pin", "out")]
    return names + ["propagated_noise", "held_low_delay", "held_high_delay", "held_offset"]


def measure_points(session, plan, direction, alignments):
    points = []
    for alignment in alignments:
        tag = f"_{session.blocks + 1}"
        lines, names = point_commands(plan, direction, alignment, tag)
        values = session.run(lines, names)
        try:
            points.append(read_point(plan, alignment, values, tag))
        except SweepError as error:
            session.save()
            raise SweepError(f"{error} (deck {session.deck}, log {session.log})") from None
    return points


def held_arrivals(session, plan):
    """Victim pin arrival (ps) with the aggressor input held low and held high."""
    arrivals = {}
    for held in HELD:
        tag = f"_held_{held}"
        lines, names = held_commands(plan, held, tag)
        values = session.run(lines, names)
        try:
            arrivals[held] = read_held(plan, held, values, tag)
        except SweepError as error:
            session.save()
            raise SweepError(f"{error} (deck {session.deck}, log {session.log})") from None
    return arrivals


def round_printer(case, direction):
    def report(name, added, total):
        print(f"  sweep {case.name} {direction} {name}: {added} new, {total} points",
              file=sys.stderr, flush=True)
    return report


def run_case(plan, kit, deck_text, work_dir, directions=DIRECTIONS, alignments=None, progress=False):
    """Glitch runs, held runs and both sweeps of one case in one ngspice session.

    alignments, when given, maps a direction to fixed alignments that run in place of
    its sweep, which the independent checks use. progress prints a line on stderr
    after every sweep round.
    """
    session = Session(f"crosstalk_{plan.case.name}", deck_text, work_dir, kit)
    try:
        glitches = {}
        for held in HELD:
            tag = f"_{held}"
            lines, names = glitch_commands(plan, held, tag)
            values = session.run(lines, names)
            glitches[held] = read_glitch(plan, held, values, tag)

        arrivals = held_arrivals(session, plan)

        sweeps = {}
        for direction in directions:
            def measure(values, direction=direction):
                return measure_points(session, plan, direction, values)
            if alignments and direction in alignments:
                points = measure(list(alignments[direction]))
                sweeps[direction] = Sweep(direction, sorted(points, key=lambda entry: entry.alignment_ps),
                                          min(alignments[direction]), max(alignments[direction]), 0.0)
            else:
                centre, span = plan.centres[direction]
                report = round_printer(plan.case, direction) if progress else None
                sweeps[direction] = sweep(measure, direction, centre, span, report)
    except BaseException:
        session.close()
        raise
    seconds = session.close()
    return CaseCrosstalk(plan.case, dict(plan.quiet), sweeps, glitches, arrivals, seconds, session.deck,
                         session.log)
