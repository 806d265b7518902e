# ---------------------------------------------------------------------------
# test_kill.py : runs killed or interrupted, and rerun in one folder
# ---------------------------------------------------------------------------

import os
import pickle
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from test_crosstalk import RC_DECK, fake_session

from zapcouple import bench, cli
from zapcouple.crosstalk import Session
from zapcouple.runner import Deck, NgspiceError, NgspiceInterrupted, check_abort, check_interrupt, run_deck

GRID      = "tests/cases/nand2_1_100um_rise.toml"
FOLDER    = "nand2_1_100um_rise"
LOOKS     = 600         # looks at the process table while waiting for a session
LOOK_GAP  = 0.1         # s between looks
END_LOOKS = 200         # looks before a process of a killed run counts as left running
INTO_RUN  = 2.0         # s from the first sight of the session to the signal
LONG_TRAN = "tran 1f 2n 0 1f"   # about 15 s of a 1 fs step on the RC deck, cut short by the signal
WAIT      = 60          # s at most for a run that the signal should have ended

# what ngspice 45 printed when a SIGINT reached a session in its transient
PAUSED = ("Reference value :  1.77073e-10\nInterrupted once . . .\ndoAnalyses: pause requested\n\n"
          "tran simulation interrupted\n")


# ---------------------------------------------------------------------------
# Process table
# ---------------------------------------------------------------------------

def processes():
    """pid -> (parent pid, state, start time, command line) of every process."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            command = (entry / "cmdline").read_bytes().split(b"\0")
        except (FileNotFoundError, ProcessLookupError):
            continue
        table[int(entry.name)] = (int(fields[1]), fields[0], fields[19],
                                  [part.decode(errors="replace") for part in command if part])
    return table


def descendants(pid, table):
    found, frontier = {}, [pid]
    while frontier:
        parent = frontier.pop()
        for child, (ppid, _, start, command) in table.items():
            if ppid == parent and child not in found:
                found[child] = (start, command)
                frontier.append(child)
    return found


def session_running(tree):
    return any(command[:2] == ["ngspice", "-p"] for _, command in tree.values())


def left_running(tree):
    """Processes of tree that still run, the same process by pid and start time, zombies not counted."""
    for _ in range(END_LOOKS):
        table = processes()
        alive = [pid for pid, (start, _) in tree.items()
                 if pid in table and table[pid][2] == start and table[pid][1] not in ("Z", "X")]
        if not alive:
            return []
        time.sleep(LOOK_GAP)
    return alive


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def command(build, liberty, quiet=False):
    kind = ["--quiet-only"] if quiet else ["--report", str(build / "report.md")]
    return [sys.executable, "-m", "zapcouple", "--build", str(build), "--workers", "1", "bench",
            "--grid", GRID, "--liberty", str(liberty), *kind]


@pytest.fixture(scope="module")
def complete(tt_liberty, tmp_path_factory, request):
    """A complete full run of one case, whose folder the killed runs share."""
    build = tmp_path_factory.mktemp("killed") / "build"
    run = subprocess.run(command(build, tt_liberty), cwd=request.config.rootpath, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return build, build / "bench" / "tt" / FOLDER / "summary.csv"


def killed_run(build, liberty, root, number, log):
    """Start the bench, kill its main process once a crosstalk session runs, and return its processes."""
    # Output goes to a file, because a pipe would stay open in any process that outlives the run.
    with open(log, "w") as stream:
        process = subprocess.Popen(command(build, liberty), cwd=root, stdout=stream, stderr=subprocess.STDOUT)
    tree = {}
    try:
        for _ in range(LOOKS):
            tree = descendants(process.pid, processes())
            if session_running(tree) or process.poll() is not None:
                break
            time.sleep(LOOK_GAP)
        assert session_running(tree), "no crosstalk session was seen"

        # let the session get into its sweeps, then take the processes as they are at the signal
        time.sleep(INTO_RUN)
        tree = descendants(process.pid, processes())
        assert session_running(tree), "the crosstalk session ended before the signal"
        process.send_signal(number)
        process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    return process.returncode, tree


@pytest.mark.slow
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGKILL], ids=["sigterm", "sigkill"])
def test_killed_run_leaves_no_lock_and_no_process(number, complete, tt_liberty, request, tmp_path):
    build, summary = complete
    before = summary.read_bytes()
    status, tree = killed_run(build, tt_liberty, request.config.rootpath, number, tmp_path / "killed.log")
    assert status != 0

    # the pool worker and its ngspice session were both seen, and neither outlives the main process
    commands = [command for _, command in tree.values()]
    assert any(command[:2] == ["ngspice", "-p"] for command in commands)
    assert any("zapcouple" in " ".join(command) for command in commands), commands
    assert left_running(tree) == []
    assert summary.read_bytes() == before

    # the same command starts again at once and completes
    again = subprocess.run(command(build, tt_liberty), cwd=request.config.rootpath, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    assert "is in use by another run" not in again.stderr
    assert f"summary in {summary}" in again.stdout


@pytest.mark.slow
def test_quiet_only_writes_a_folder_of_its_own(complete, tt_liberty, request):
    build, summary = complete
    before = summary.read_bytes()
    run = subprocess.run(command(build, tt_liberty, quiet=True), cwd=request.config.rootpath,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    quiet = build / "bench" / "tt" / f"{FOLDER}_quiet"
    assert f"summary in {quiet / 'summary.csv'}" in run.stdout
    assert 'kind = "quiet-only"' in (quiet / "folder.toml").read_text()
    assert summary.read_bytes() == before


@pytest.mark.slow
def test_report_rebuilt_from_the_summary(complete, request):
    # the bench builds its report from the summary it wrote, so the two differ in their command line only
    build, summary = complete
    run = subprocess.run([sys.executable, "-m", "zapcouple", "report", str(summary)], cwd=request.config.rootpath,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    written = (build / "report.md").read_text().splitlines()
    rebuilt = run.stdout.splitlines()
    assert len(written) == len(rebuilt) and written[0] == rebuilt[0] == "# Crosstalk bench: nand2_1_100um_rise.toml at tt"
    differing = [index for index, (line, other) in enumerate(zip(written, rebuilt)) if line != other]
    assert differing == [2]
    assert rebuilt[2].startswith(f"Generated by `zapcouple report {summary}`.")
    assert "| same, min path |" in run.stdout


# ---------------------------------------------------------------------------
# A signal that reaches ngspice alone
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, status", [(PAUSED, 0), ("", -signal.SIGINT), ("", -signal.SIGTERM)],
                         ids=["paused", "sigint", "sigterm"])
def test_interrupt_of_ngspice(text, status):
    with pytest.raises(NgspiceInterrupted, match="ngspice of deck quiet_0 "):
        check_interrupt(text, Path("run/quiet_0.sp"), status)


@pytest.mark.parametrize("status", [0, 1, -signal.SIGKILL, -signal.SIGSEGV])
def test_other_ends_are_no_interrupt(status):
    assert check_interrupt("doAnalyses: TRAN:  Timestep too small; time = 8.2e-10\n", None, status) is None


def test_abort_is_still_a_failure():
    with pytest.raises(NgspiceError, match="^the analysis aborted: doAnalyses: TRAN: Timestep too small; time = 8.2e-10$"):
        check_abort("doAnalyses: TRAN:  Timestep too small; time = 8.2e-10\ntran simulation(s) aborted\n")


def test_interrupt_crosses_the_pool():
    # a pool worker sends its exception back pickled
    error = pickle.loads(pickle.dumps(NgspiceInterrupted("ngspice of deck quiet_0 stopped at SIGINT")))
    assert isinstance(error, KeyboardInterrupt) and str(error) == "ngspice of deck quiet_0 stopped at SIGINT"


@pytest.mark.parametrize("ends, status", [(False, 0), (True, -signal.SIGTERM)], ids=["paused", "ended"])
def test_session_interrupted(ends, status, tmp_path):
    session = fake_session(tmp_path, "" if ends else PAUSED, ends=ends, returncode=status)
    with pytest.raises(NgspiceInterrupted, match="ngspice of deck fake "):
        session.run(["tran 1p 3272p"], ["pin_3"])


def test_interrupt_reported_as_one(tmp_path, tt_liberty, monkeypatch, capsys, request):
    def interrupted(*arguments, **options):
        raise NgspiceInterrupted("ngspice of deck quiet_0 stopped at SIGINT")
    monkeypatch.setattr(bench, "prepare_cases", interrupted)
    out = tmp_path / "out"
    status = cli.main(["bench", "--grid", str(request.config.rootpath / GRID), "--liberty", str(tt_liberty),
                       "--out", str(out)])
    assert status == 130
    assert capsys.readouterr().err == ("zapcouple: interrupted (ngspice of deck quiet_0 stopped at SIGINT); the "
                                       f"summary {out / 'summary.csv'} was not written\n")
    assert not out.exists()


def ngspice_children():
    return [pid for pid, (parent, state, _, command) in processes().items()
            if parent == os.getpid() and command[:1] == ["ngspice"] and state not in ("Z", "X")]


def signal_when_running(find, number=signal.SIGINT):
    """Send a signal to the ngspice process that find returns, once it has run for a second."""
    for _ in range(LOOKS):
        found = find()
        if found:
            time.sleep(1.0)
            os.kill(found[0], number)
            return found[0]
        time.sleep(LOOK_GAP)
    raise AssertionError("ngspice never started")


def test_sigint_to_a_batch_run(kit, tmp_path):
    deck = Deck("rc_long", RC_DECK.replace(".endc", f"{LONG_TRAN}\nmeas tran tpd when v(out)=0.5 rise=1\n.endc"),
                ["tpd"])
    with ThreadPoolExecutor(1) as executor:
        running = executor.submit(run_deck, deck, tmp_path, kit)
        signal_when_running(ngspice_children)
        with pytest.raises(NgspiceInterrupted, match="ngspice of deck rc_long ended at SIGINT"):
            running.result(WAIT)


def test_sigint_to_a_session(kit, tmp_path):
    session = Session("rc", RC_DECK, tmp_path, kit)
    try:
        with ThreadPoolExecutor(1) as executor:
            running = executor.submit(session.run, [LONG_TRAN, "meas tran tpd when v(out)=0.5 rise=1"], ["tpd"])
            signal_when_running(lambda: [session.process.pid])
            with pytest.raises(NgspiceInterrupted, match="ngspice of deck rc stopped at SIGINT"):
                running.result(WAIT)
    finally:
        session.close()
    assert "pause requested" in session.log.read_text()


@pytest.mark.slow
def test_sigint_to_the_crosstalk_session(complete, tt_liberty, request, tmp_path):
    build, summary = complete
    before = summary.read_bytes()
    with open(tmp_path / "interrupted.log", "w") as stream:
        process = subprocess.Popen(command(build, tt_liberty), cwd=request.config.rootpath, stdout=stream,
                                   stderr=subprocess.STDOUT)
    try:
        def session():
            tree = descendants(process.pid, processes())
            return [pid for pid, (_, command) in tree.items() if command[:2] == ["ngspice", "-p"]]
        signal_when_running(session)
        tree = descendants(process.pid, processes())
        assert process.wait(WAIT) == 130
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    text = (tmp_path / "interrupted.log").read_text()
    assert f"zapcouple: interrupted (ngspice of deck crosstalk_sg13g2_nand2_1_L100_f0p5_s40_rise stopped at SIGINT); " \
           f"the summary {summary} is unchanged, the report {build / 'report.md'} is unchanged" in text
    assert "aborted" not in text
    assert left_running(tree) == []
    assert summary.read_bytes() == before
