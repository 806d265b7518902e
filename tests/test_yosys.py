# ---------------------------------------------------------------------------
# test_yosys.py : mapping with the written libraries
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO_ROOT   = Path(__file__).resolve().parent.parent
SOURCE      = REPO_ROOT / "tests" / "cases" / "yosys_small.v"
TOP         = "yosys_small"
KIT_VERILOG = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")
NAND        = "sg13g2_nand2_1"
BUFFER      = "sg13g2_buf_4 A X"

# Leave scorr and dretime out of the default abc script: they expect
# registers, and scorr warns on a combinational design.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"

PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILED = "SAT proof finished - model found: FAIL!"

CELL     = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)
INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)
ASSIGN   = re.compile(r"^\s*assign\s+[^=]+=(.*);", re.M)
OPERATOR = re.compile(r"[~&|^!?+*/<>%]")


# ---------------------------------------------------------------------------
# Libraries and kit
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written_libraries():
    libraries = sorted(
        path for path in (REPO_ROOT / "build" / "lib").glob("*/zapcouple_*.lib")
        if not path.name.endswith("_nand2_1.lib")
    )
    if not libraries:
        pytest.fail("no written library matches build/lib/*/zapcouple_*.lib")
    return libraries


def library_cells(library):
    return set(CELL.findall(library.read_text()))


def kit_cell_models(library, directory):
    # kit cell file
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit_verilog = Path(pdk_root) / KIT_VERILOG
    if not kit_verilog.is_file():
        pytest.fail(f"kit cell Verilog is missing: {kit_verilog}")
    text = kit_verilog.read_text()

    # Read only the library's cells: read_verilog stops on the conditional
    # specify paths of other cells in the full file.
    modules = []
    for cell in sorted(library_cells(library)):
        match = re.search(rf"^module\s+{cell}\b.*?^endmodule\b", text, re.M | re.S)
        if match is None:
            pytest.fail(f"{cell} has no module in {kit_verilog.name}")
        modules.append(match.group(0))

    models = directory / "kit_cells.v"
    models.write_text("\n\n".join(modules) + "\n")
    return models


# ---------------------------------------------------------------------------
# Yosys runs
# ---------------------------------------------------------------------------

def yosys(directory, name, commands):
    executable = shutil.which("yosys")
    if executable is None:
        pytest.fail("yosys is not on PATH")

    # script and run
    script = directory / f"{name}.ys"
    script.write_text("\n".join(commands) + "\n")

    # Set TERM and a short TMPDIR: abc hangs where TERM is unset or dumb
    # and where TMPDIR is long.
    environment = {**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"}
    result = subprocess.run(
        [executable, "-s", str(script)],
        cwd=directory,
        env=environment,
        capture_output=True,
        text=True,
    )

    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    return result.returncode, log


def problems(log):
    return [line for line in log.splitlines() if "Warning" in line or "ERROR" in line]


def prove(directory, name, source, netlist, model_commands):
    return yosys(directory, name, [
        f"read_verilog {source}",
        f"rename {TOP} gold",
        *model_commands,
        f"read_verilog {netlist}",
        f"rename {TOP} gate",
        "proc",
        "flatten",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -set-init-zero miter",
    ])


def assert_proof_passed(library, name, returncode, log):
    found = problems(log)
    assert returncode == 0 and not found and PROOF_PASSED in log, (
        f"{library.name}: {name} failed (exit {returncode})\n" + "\n".join(found)
    )


def assert_proof_failed(library, name, returncode, log):
    assert returncode != 0 and PROOF_FAILED in log, (
        f"{library.name}: {name} did not fail on a wrong model (exit {returncode})"
    )


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

@dataclass
class Mapping:
    directory:  Path
    netlist:    Path
    returncode: int
    log:        str


@pytest.fixture(scope="module")
def mappings(written_libraries, tmp_path_factory):
    results = {}
    for library in written_libraries:
        directory = tmp_path_factory.mktemp(library.stem)
        netlist   = directory / "mapped.v"

        # abc leaves a port-to-port connection as an assign; insbuf puts the
        # library buffer on it so the netlist holds only cells.
        returncode, log = yosys(directory, "map", [
            f"read_verilog {SOURCE}",
            f"synth -top {TOP} -noabc",
            f"abc -liberty {library} -script {ABC_SCRIPT}",
            "opt_clean",
            f"insbuf -buf {BUFFER}",
            f"write_verilog -noattr {netlist}",
        ])
        results[library] = Mapping(directory, netlist, returncode, log)
    return results


def mapped_netlist(library, mapping):
    if mapping.returncode != 0 or not mapping.netlist.is_file():
        pytest.fail(f"{library.name}: mapping failed (exit {mapping.returncode})")
    return mapping.netlist


@pytest.mark.slow
def test_mapping_log_is_clean(written_libraries, mappings):
    for library in written_libraries:
        mapping = mappings[library]
        found   = problems(mapping.log)
        assert mapping.returncode == 0 and not found, (
            f"{library.name}: yosys exit {mapping.returncode}\n" + "\n".join(found)
        )


@pytest.mark.slow
def test_mapping_uses_only_library_cells(written_libraries, mappings):
    for library in written_libraries:
        netlist = mapped_netlist(library, mappings[library]).read_text()

        # library cells
        cells = library_cells(library)
        assert cells, f"{library.name}: no cell found"

        # instances
        instances = [
            (cell, name) for cell, name in INSTANCE.findall(netlist) if cell != "module"
        ]
        assert instances, f"{library.name}: mapped netlist has no cell instance"
        foreign = sorted({cell for cell, _ in instances} - cells)
        assert not foreign, f"{library.name}: cells outside the library: {foreign}"

        # write_verilog prints unmapped gates as assign expressions, not as
        # instances, so look for operators there too.
        expressions = [
            expression for expression in ASSIGN.findall(netlist) if OPERATOR.search(expression)
        ]
        assert not expressions, f"{library.name}: unmapped logic: {expressions}"


# ---------------------------------------------------------------------------
# Equivalence
# ---------------------------------------------------------------------------

@pytest.mark.slow
def test_mapping_equals_source_with_liberty_functions(written_libraries, mappings):
    for library in written_libraries:
        mapping = mappings[library]
        netlist = mapped_netlist(library, mapping)

        # Liberty functions as gate cells
        returncode, log = prove(
            mapping.directory, "prove_liberty", SOURCE, netlist, [f"read_liberty {library}"]
        )
        assert_proof_passed(library, "proof with Liberty functions", returncode, log)


@pytest.mark.slow
def test_mapping_equals_source_with_kit_verilog(written_libraries, mappings):
    for library in written_libraries:
        mapping = mappings[library]
        netlist = mapped_netlist(library, mapping)
        models  = kit_cell_models(library, mapping.directory)

        # kit models as gate cells
        returncode, log = prove(
            mapping.directory, "prove_kit", SOURCE, netlist, [f"read_verilog {models}"]
        )
        assert_proof_passed(library, "proof with kit Verilog", returncode, log)


# ---------------------------------------------------------------------------
# Proofs against wrong models
# ---------------------------------------------------------------------------

@pytest.mark.slow
def test_wrong_nand_function_fails_proof(written_libraries, mappings, tmp_path):
    for library in written_libraries:
        mapping = mappings[library]
        netlist = mapped_netlist(library, mapping)

        # NAND made NOR
        wrong_text, count = re.subn(
            rf'(cell\s*\(\s*"?{NAND}"?\s*\).*?function\s*:\s*")!\(A&B\)(")',
            r"\1!(A|B)\2",
            library.read_text(),
            count=1,
            flags=re.S,
        )
        assert count == 1, f"{library.name}: no {NAND} function !(A&B) to rewrite"
        wrong_library = tmp_path / library.name
        wrong_library.write_text(wrong_text)

        returncode, log = prove(
            tmp_path, f"wrong_liberty_{library.stem}", SOURCE, netlist,
            [f"read_liberty {wrong_library}"],
        )
        assert_proof_failed(library, "proof with Liberty functions", returncode, log)


@pytest.mark.slow
def test_wrong_source_fails_proof(written_libraries, mappings, tmp_path):
    # one & made |
    source_text = SOURCE.read_text()
    assert " & " in source_text, f"{SOURCE.name} has no & to change"
    wrong_source = tmp_path / SOURCE.name
    wrong_source.write_text(source_text.replace(" & ", " | ", 1))

    for library in written_libraries:
        mapping = mappings[library]
        netlist = mapped_netlist(library, mapping)
        models  = kit_cell_models(library, mapping.directory)

        returncode, log = prove(
            tmp_path, f"wrong_source_{library.stem}", wrong_source, netlist,
            [f"read_verilog {models}"],
        )
        assert_proof_failed(library, "proof with kit Verilog", returncode, log)
