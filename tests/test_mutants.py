# ---------------------------------------------------------------------------
# test_mutants.py : planted product bugs caught by their tests and checks
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zapcouple import cells, structure

ROOT = Path(__file__).parent.parent
MUTANTS = Path(__file__).parent / "cases" / "mutants"
FAULTS = Path(__file__).parent / "faults"

# patch -> test that must fail on it, and a line of its failure
CATCHERS = {
    "liberty_fall_as_rise.patch":  ("tests/test_liberty.py::test_pin_capacitance_from_charge",
                                    "pin sg13g2_inv_1/A states rise_capacitance 2 times"),
    "deck_load_dropped.patch":     ("tests/test_checks.py::test_deck_connections_pass",
                                    "vout carries 0 fF in the deck, 10 fF by the SDC"),
    "receiver_load_doubled.patch": ("tests/test_structure.py::test_readme_structure_values",
                                    "RECEIVER_LOAD_FF is 20.0, README 10.0"),
    "worst_nan_only.patch":        ("tests/test_crosstalk.py::test_worst_not_finite_fails[inf-least]",
                                    "DID NOT RAISE"),
    "quiet_seconds_max.patch":     ("tests/test_looped.py::test_quiet_seconds_summed[1]",
                                    "assert 3.25 == 5.5"),
}


def tree_copy(folder):
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "zapcouple", folder / "zapcouple", ignore=ignore)
    shutil.copytree(ROOT / "tests", folder / "tests",
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc", "mutants"))
    for name in ("README.md", "pyproject.toml"):
        shutil.copy2(ROOT / name, folder / name)
    return folder


def run(command, folder):
    # No bytecode is written, so a patched module is never read from a stale cache.
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def run_test(folder, node):
    return run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-x", node], folder)


def apply_patch(source, folder):
    code, output = run(["patch", "-p1", "--batch", "--forward", "-F", "0", "--no-backup-if-mismatch",
                        "-i", str(source)], folder)
    assert code == 0, f"{source.name} does not apply:\n{output}"


def imported_package(folder):
    code, output = run([sys.executable, "-c", "import zapcouple; print(zapcouple.__file__)"], folder)
    assert code == 0, output
    return Path(output.strip().splitlines()[-1]).resolve()


@pytest.mark.slow
@pytest.mark.parametrize("patch", sorted(CATCHERS))
def test_mutant_caught(tmp_path, patch):
    node, reason = CATCHERS[patch]
    source = MUTANTS / patch
    assert source.read_text().startswith("# Deliberate test bug"), f"{patch} does not say it is a test bug"
    assert shutil.which("patch"), "patch is not on PATH"

    # unpatched copy
    plain = tree_copy(tmp_path / "plain")
    assert imported_package(plain) == (plain / "zapcouple" / "__init__.py").resolve()
    code, output = run_test(plain, node)
    assert code == 0 and "1 passed" in output, output

    # patched copy
    mutant = tree_copy(tmp_path / "mutant")
    apply_patch(source, mutant)
    assert imported_package(mutant) == (mutant / "zapcouple" / "__init__.py").resolve()
    code, output = run_test(mutant, node)
    assert code != 0 and "1 failed" in output, f"{patch} is not caught by {node}:\n{output}"
    assert reason in output, output


# ---------------------------------------------------------------------------
# Planted faults of the signoff configuration
# ---------------------------------------------------------------------------

def check_command(liberty, name):
    return [sys.executable, "-m", "zapcouple", "check", "--grid", "tests/cases/ci_sample.toml",
            "--liberty", str(liberty), "--checks", name]


def check_line(output, name):
    lines = [line for line in output.splitlines() if line.split()[1:2] == [name]]
    assert len(lines) == 1, output
    return lines[0]


@pytest.mark.slow
def test_receiver_pin_swap_caught(tmp_path, tt_liberty):
    source = FAULTS / "receiver_pin_swap.patch"
    assert source.read_text().startswith("Deliberate test bug:"), f"{source.name} does not say it is a test bug"
    assert shutil.which("patch"), "patch is not on PATH"
    case = structure.load_grid(ROOT / "tests" / "cases" / "ci_sample.toml")[0]
    bench = cells.bench(case.cell)
    side, level = bench.side[0]
    far = structure.node_name("victim", structure.SEGMENTS)
    rail = "vdd" if level else "vss"
    command = check_command(tt_liberty, "deck_connections")

    # unpatched copy
    plain = tree_copy(tmp_path / "plain")
    assert imported_package(plain) == (plain / "zapcouple" / "__init__.py").resolve()
    code, output = run(command, plain)
    assert code == 0, output
    assert check_line(output, "deck_connections").startswith("PASS  deck_connections"), output

    # patched copy, caught on the pins and not by a crash
    swapped = tree_copy(tmp_path / "swapped")
    apply_patch(source, swapped)
    assert imported_package(swapped) == (swapped / "zapcouple" / "__init__.py").resolve()
    code, output = run(command, swapped)
    assert code == 1 and "Traceback" not in output and "zapcouple: error" not in output, output
    line = check_line(output, "deck_connections")
    assert line.startswith("FAIL  deck_connections"), output
    assert f"receiver/{bench.path_pin} is on {rail} in the deck, {far} by the Verilog and SPEF" in line
    assert f"receiver/{side} is on {far} in the deck, {rail} by the Verilog and SPEF" in line
