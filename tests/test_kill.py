# ---------------------------------------------------------------------------
# test_kill.py : bench runs killed, rerun and reported in one folder
# ---------------------------------------------------------------------------

import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

GRID      = "tests/cases/nand2_1_100um_rise.toml"
FOLDER    = "nand2_1_100um_rise"
LOOKS     = 600         # looks at the process table while waiting for a session
LOOK_GAP  = 0.1         # s between looks
END_LOOKS = 200         # looks before a process of a killed run counts as left running
INTO_RUN  = 2.0         # s from the first sight of the session to the signal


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
