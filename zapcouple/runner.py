# ---------------------------------------------------------------------------
# runner.py : ngspice batch runs in worker folders
# ---------------------------------------------------------------------------

import contextlib
import ctypes
import functools
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

NGSPICE = "ngspice"
KIT_ENV = {"PDK": "ihp-sg13g2"}

MEASURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*(\S+)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\S+)|meas\S*\s+\S+\s+(\S+)\s.*failed!)", re.IGNORECASE)
ANALYSIS = re.compile(r"^\s*(tran|ac|dc|op|noise)\b", re.IGNORECASE | re.MULTILINE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)

# What ngspice 45 prints when an analysis gives up, for example
#   doAnalyses: TRAN:  Timestep too small; time = 8.17782e-10, timestep = 2.44219e-24: trouble with node "vss#branch"
#   tran simulation(s) aborted
# The last progress line before it has no line end, so the reason can start mid-line.
ABORTS = (re.compile(r"doAnalyses:.*"),
          re.compile(r".*timestep too small.*", re.IGNORECASE),
          re.compile(r".*\bsimulation(?:\(s\))? aborted.*", re.IGNORECASE))

# What ngspice 45 prints when a SIGINT reaches an interactive session, which it survives
#   Interrupted once . . .
#   doAnalyses: pause requested
#   tran simulation interrupted
INTERRUPTS = re.compile(r"^\s*Interrupted (?:once|again)\b|\bpause requested\b|\binterrupts have been requested\b",
                        re.MULTILINE)
STOPPING_SIGNALS = (signal.SIGINT, signal.SIGTERM)

PR_SET_PDEATHSIG = 1
LIBC = ctypes.CDLL(None, use_errno=True)


class ToolError(Exception):
    pass


def require_tools(names):
    """Every tool named is on PATH; checked before the first simulation."""
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise ToolError(f"{', '.join(missing)} not found; the bench calls "
                        f"{'it' if len(missing) == 1 else 'them'} from PATH, so install "
                        f"{'it' if len(missing) == 1 else 'them'} and put the folder on PATH")


class NgspiceInterrupted(KeyboardInterrupt):
    """ngspice stopped at a signal sent to it, which ends the run as an interrupt does."""


class NgspiceError(Exception):
    def __init__(self, message, deck=None, log=None):
        where = f" (deck {deck}, log {log})" if deck else ""
        super().__init__(message + where)
        self.deck = deck
        self.log = log


@dataclass
class Deck:
    name: str
    text: str
    measures: list = field(default_factory=list)


@dataclass
class DeckResult:
    name: str
    measures: dict
    deck: Path
    log: Path
    wall_seconds: float
    user_seconds: float
    system_seconds: float = 0.0

    @property
    def core_seconds(self):
        return self.user_seconds + self.system_seconds


# process lifetime
def end_with_parent(parent):
    """Have the kernel kill this process when its parent ends; a parent already gone ends it now."""
    if LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        error = ctypes.get_errno()
        raise OSError(error, f"prctl(PR_SET_PDEATHSIG): {os.strerror(error)}")
    if os.getppid() != parent:
        os._exit(1)


def end_with_caller():
    """preexec_fn of a tool process, which then ends with the process that started it."""
    return functools.partial(end_with_parent, os.getpid())


def worker_start(parent):
    # Forked workers inherit the SIGTERM handler of the main process, so put back the
    # default action to let a SIGTERM end a worker.
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    end_with_parent(parent)


def pool(workers=None):
    """Process pool whose workers end with the process that made it."""
    return ProcessPoolExecutor(max_workers=workers or worker_count(), initializer=worker_start,
                               initargs=(os.getpid(),))


def stop_pool(executor):
    """Kill the workers at once; shutdown alone would wait for the decks that are running."""
    # ProcessPoolExecutor of Python 3.11 has no public call that ends its workers
    for process in list((executor._processes or {}).values()):
        process.kill()


def raise_interrupt(number, frame):
    raise KeyboardInterrupt


@contextlib.contextmanager
def terminate_as_interrupt():
    """SIGTERM unwinds like Ctrl-C while the block runs, so folders and workers are let go."""
    previous = signal.signal(signal.SIGTERM, raise_interrupt)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


# worker folders
def available_cores():
    return max(1, len(os.sched_getaffinity(0)))


def worker_count():
    granted = os.environ.get("OMP_NUM_THREADS")
    if granted:
        try:
            count = int(granted)
        except ValueError:
            raise ValueError(f"OMP_NUM_THREADS='{granted}' is not a count") from None
        if count < 1:
            raise ValueError(f"OMP_NUM_THREADS='{granted}' grants no core")
        return count
    return available_cores()


def worker_folder(work_dir):
    folder = Path(work_dir) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def place_spiceinit(folder, kit):
    target = Path(folder) / ".spiceinit"
    source = kit.spiceinit
    if not target.is_file() or target.read_bytes() != source.read_bytes():
        shutil.copyfile(source, target)


def check_deck(deck):
    analysis = ANALYSIS.search(_control_block(deck.text))
    threads = THREADS.search(_control_block(deck.text))
    if analysis is None:
        raise NgspiceError(f"deck {deck.name} has no analysis in its control block")
    if threads is None or threads.start() > analysis.start():
        raise NgspiceError(f"deck {deck.name} does not set num_threads=1 before its analysis")


def _control_block(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(1) if match else ""


# one deck
def run_deck(deck, work_dir, kit):
    check_deck(deck)
    folder = worker_folder(work_dir)
    place_spiceinit(folder, kit)
    deck_path = folder / f"{deck.name}.sp"
    log_path = folder / f"{deck.name}.log"
    deck_path.write_text(deck.text)

    environment = dict(os.environ)
    environment.update(KIT_ENV)
    environment["PDK_ROOT"] = str(kit.root.parent)
    environment["OMP_NUM_THREADS"] = "1"

    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen([NGSPICE, "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment, preexec_fn=end_with_caller())
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start

    text = log_path.read_text(errors="replace")
    check_interrupt(text, deck_path, process.returncode)
    check_abort(text, deck_path, log_path)
    if process.returncode != 0:
        raise NgspiceError(f"ngspice exited with {process.returncode}", deck_path, log_path)
    measures = parse_measures(text, deck.measures, deck_path, log_path)
    return DeckResult(deck.name, measures, deck_path, log_path, wall, usage.ru_utime, usage.ru_stime)


def abort_reason(text):
    """The line in which ngspice gave up an analysis, or None."""
    for pattern in ABORTS:
        for line in text.replace("\r", "\n").splitlines():
            match = pattern.search(line)
            if match:
                return " ".join(match.group().split())
    return None


def check_interrupt(text, deck_path=None, returncode=0):
    """A SIGINT or SIGTERM that reached ngspice ends the run as an interrupt does, not as a failure."""
    name = f"deck {Path(deck_path).stem}" if deck_path else "a deck"
    if -returncode in STOPPING_SIGNALS:
        raise NgspiceInterrupted(f"ngspice of {name} ended at {signal.Signals(-returncode).name}")
    if INTERRUPTS.search(text):
        raise NgspiceInterrupted(f"ngspice of {name} stopped at SIGINT")


def check_abort(text, deck_path=None, log_path=None):
    # An aborted analysis keeps the points before the abort, so measures of an early
    # crossing still print; the abort is named rather than any measure that it broke.
    check_interrupt(text, deck_path)
    reason = abort_reason(text)
    if reason:
        raise NgspiceError(f"the analysis aborted: {reason}", deck_path, log_path)


def parse_measures(text, expected, deck_path=None, log_path=None):
    check_abort(text, deck_path, log_path)
    found = {}
    wanted = {name.lower() for name in expected}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            name = (failed.group(1) or failed.group(2) or "").lower()
            raise NgspiceError(f"measure {name} failed", deck_path, log_path)
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.group(1), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise NgspiceError(f"measure {name} has an unreadable value '{value}'",
                               deck_path, log_path) from None
        if number != number or abs(number) == float("inf"):
            raise NgspiceError(f"measure {name} is not finite", deck_path, log_path)
        if name in found:
            raise NgspiceError(f"measure {name} is printed twice", deck_path, log_path)
        found[name] = number
    missing = sorted(wanted - set(found))
    if missing:
        raise NgspiceError(f"measures missing from the log: {', '.join(missing[:5])}"
                           + (" ..." if len(missing) > 5 else ""), deck_path, log_path)
    return found


# many decks
def run_decks(decks, work_dir, kit, workers=None, executor=None, progress=True, label="ngspice"):
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise ValueError("deck names must be unique within a run")
    Path(work_dir).mkdir(parents=True, exist_ok=True)
    results = {}
    owned = executor is None
    if owned:
        executor = pool(workers)
    try:
        futures = {executor.submit(run_deck, deck, work_dir, kit): deck.name for deck in decks}
        for done, future in enumerate(as_completed(futures), 1):
            result = future.result()
            results[result.name] = result
            if progress:
                print(f"  {label} {done}/{len(decks)}  {result.name}  {result.wall_seconds:.1f} s",
                      file=sys.stderr, flush=True)
    except (KeyboardInterrupt, SystemExit):
        if owned:
            stop_pool(executor)
        raise
    finally:
        if owned:
            executor.shutdown(cancel_futures=True)
    return results
