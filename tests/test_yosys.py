# ---------------------------------------------------------------------------
# test_yosys.py : mapping with the written libraries
# ---------------------------------------------------------------------------

import itertools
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
KIT_UDP     = KIT_VERILOG.with_name("sg13g2_udp.v")
NAND        = "sg13g2_nand2_1"
MUX         = "sg13g2_mux2_1"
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

SPECIFY   = re.compile(r"^\s*specify\b.*?^\s*endspecify\b", re.M | re.S)
PRIMITIVE = re.compile(r"^primitive\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^endprimitive\b", re.M | re.S)
TABLE     = re.compile(r"^\s*table\b(.*?)^\s*endtable\b", re.M | re.S)

# Cells abc must choose for the design. The buffers are left out because abc
# places none, and insbuf places only buf_4.
EXERCISED = (
    "sg13g2_a21oi_2", "sg13g2_inv_1", "sg13g2_mux2_1",
    "sg13g2_nand2_1", "sg13g2_nor3_2", "sg13g2_xor2_1",
)


# ---------------------------------------------------------------------------
# Libraries and kit
# ---------------------------------------------------------------------------

# Every library that characterise writes, under build/lib and build/corners/lib,
# and every committed sample
LIBRARIES = ("build/lib/*/zapcouple_*.lib", "build/corners/lib/*/zapcouple_*.lib", "lib/zapcouple_*.lib")


@pytest.fixture(scope="module")
def written_libraries():
    libraries = sorted(path for pattern in LIBRARIES for path in REPO_ROOT.glob(pattern))
    if not libraries:
        pytest.fail(f"no library matches {' or '.join(LIBRARIES)}")
    return libraries


def library_cells(library):
    return set(CELL.findall(library.read_text()))


def shown(library):
    """A library as its path in the project, since samples and whole libraries share names."""
    return library.relative_to(REPO_ROOT) if library.is_relative_to(REPO_ROOT) else library


def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        pytest.fail(f"kit cell Verilog is missing: {path}")
    return path


# ---------------------------------------------------------------------------
# Kit primitives
# ---------------------------------------------------------------------------

def udp_truth(name, ports, body):
    """Output, inputs and the input levels that give 1, from a combinational UDP table."""
    output, *inputs = [port.strip() for port in ports.split(",")]
    if re.search(r"^\s*reg\b", body, re.M):
        pytest.fail(f"primitive {name} is sequential")
    table = TABLE.search(body)
    if table is None:
        pytest.fail(f"primitive {name} has no table")

    # rows
    rows = []
    for line in re.sub(r"//[^\n]*", "", table.group(1)).split(";"):
        if not line.strip():
            continue
        fields = [field.split() for field in line.split(":")]
        if len(fields) != 2 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 \
                or not set(fields[0]) <= set("01x?b") or fields[1][0] not in ("0", "1", "x"):
            pytest.fail(f"primitive {name} has an unreadable row '{' '.join(line.split())}'")
        rows.append((fields[0], fields[1][0]))

    # Rows with x at an input never match two-valued levels, and ? and b match both.
    ones = []
    for levels in itertools.product("01", repeat=len(inputs)):
        outputs = {value for symbols, value in rows
                   if all(symbol in (level, "?", "b") for symbol, level in zip(symbols, levels))}
        if outputs not in ({"0"}, {"1"}):
            state = " ".join(f"{pin}={level}" for pin, level in zip(inputs, levels))
            pytest.fail(f"primitive {name} gives {sorted(outputs) or 'no row'} at {state}")
        if outputs == {"1"}:
            ones.append(levels)
    return output, inputs, ones


def udp_module(name, ports, body):
    output, inputs, ones = udp_truth(name, ports, body)
    terms = ["(" + " & ".join(pin if level == "1" else f"~{pin}" for pin, level in zip(inputs, levels)) + ")"
             for levels in ones]
    expression = " | ".join(terms) or "1'b0"
    return "\n".join([
        f"module {name} ({output}, {', '.join(inputs)});",
        f"  output {output};",
        f"  input {', '.join(inputs)};",
        f"  assign {output} = {expression};",
        "endmodule",
    ])


def kit_cell_models(library, directory):
    text       = kit_file(KIT_VERILOG).read_text()
    primitives = {name: (ports, body) for name, ports, body in PRIMITIVE.findall(kit_file(KIT_UDP).read_text())}

    # library cells
    modules, used = [], set()
    for cell in sorted(library_cells(library)):
        match = re.search(rf"^module\s+{cell}\b.*?^endmodule\b", text, re.M | re.S)
        if match is None:
            pytest.fail(f"{cell} has no module in {KIT_VERILOG.name}")

        # Drop the specify block, which holds timing only. read_verilog refuses
        # the doubled parentheses of its conditions, read_slang its
        # edge-sensitive ifnone paths.
        module = SPECIFY.sub("", match.group(0))

        # Kit primitives are instantiated without a name, which a module
        # instance needs once the table is a module.
        for name in primitives:
            module, count = re.subn(rf"^(\s*){name}\s*\(", rf"\1{name} {name}_table (", module, flags=re.M)
            if count:
                used.add(name)
        modules.append(module)

    # Neither reader takes a UDP table, so each used one becomes an assign.
    modules += [udp_module(name, *primitives[name]) for name in sorted(used)]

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
        f"{shown(library)}: {name} failed (exit {returncode})\n" + "\n".join(found)
    )


def assert_proof_failed(library, name, returncode, log):
    assert returncode != 0 and PROOF_FAILED in log, (
        f"{shown(library)}: {name} did not fail on a wrong model (exit {returncode})"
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
        pytest.fail(f"{shown(library)}: mapping failed (exit {mapping.returncode})")
    return mapping.netlist


@pytest.mark.slow
def test_mapping_log_is_clean(written_libraries, mappings):
    failed = []
    for library in written_libraries:
        mapping = mappings[library]
        found   = problems(mapping.log)
        if mapping.returncode != 0 or found:
            failed.append(f"{shown(library)}: yosys exit {mapping.returncode}\n" + "\n".join(found))
    assert not failed, "\n".join(failed)


def cell_counts(netlist):
    """Instances of each cell type in a written netlist."""
    counts = {}
    for cell, _ in INSTANCE.findall(netlist):
        if cell != "module":
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def netlist_faults(netlist, cells):
    """Cells outside the library and unmapped logic of a written netlist."""
    counts = cell_counts(netlist)
    if not counts:
        return ["mapped netlist has no cell instance"]
    faults = []
    foreign = sorted(set(counts) - cells)
    if foreign:
        faults.append(f"cells outside the library: {foreign}")

    # write_verilog prints unmapped gates as assign expressions, not as
    # instances, so look for operators there too.
    expressions = [expression.strip() for expression in ASSIGN.findall(netlist) if OPERATOR.search(expression)]
    if expressions:
        faults.append(f"unmapped logic: {expressions}")
    return faults


@pytest.mark.slow
def test_mapping_uses_only_library_cells(written_libraries, mappings):
    for library in written_libraries:
        netlist = mapped_netlist(library, mappings[library]).read_text()
        cells   = library_cells(library)
        assert cells, f"{shown(library)}: no cell found"
        faults = netlist_faults(netlist, cells)
        assert not faults, f"{shown(library)}: " + "; ".join(faults)


@pytest.mark.slow
def test_mapping_exercises_bench_cells(written_libraries, mappings):
    for library in written_libraries:
        counts = cell_counts(mapped_netlist(library, mappings[library]).read_text())
        print(f"{shown(library)}: " + ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items())))
        missing = sorted((set(EXERCISED) & library_cells(library)) - set(counts))
        assert not missing, f"{shown(library)}: the mapping does not use {missing}"


# ---------------------------------------------------------------------------
# Mapping check
# ---------------------------------------------------------------------------

CHECKED = """\
module yosys_small(a, b, y);
  input a;
  input b;
  output y;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
"""
CHECKED_CELLS = {"sg13g2_nand2_1", "sg13g2_inv_1"}


def test_netlist_of_library_cells_passes():
    assert cell_counts(CHECKED) == {"sg13g2_nand2_1": 1}
    assert netlist_faults(CHECKED, CHECKED_CELLS) == []


def test_netlist_with_foreign_cell_fails():
    netlist = CHECKED.replace("sg13g2_nand2_1 _1_", "nokit_nand2_1 _1_")
    assert netlist_faults(netlist, CHECKED_CELLS) == ["cells outside the library: ['nokit_nand2_1']"]


def test_netlist_with_unmapped_logic_fails():
    netlist = CHECKED.replace("endmodule", "  assign z = a & b;\nendmodule")
    assert netlist_faults(netlist, CHECKED_CELLS) == ["unmapped logic: ['a & b']"]


def test_netlist_without_cells_fails():
    netlist = re.sub(r"  sg13g2.*?\);\n", "  assign y = b;\n", CHECKED, flags=re.S)
    assert netlist_faults(netlist, CHECKED_CELLS) == ["mapped netlist has no cell instance"]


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
        assert count == 1, f"{shown(library)}: no {NAND} function !(A&B) to rewrite"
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


@pytest.mark.slow
def test_wrong_mux_table_fails_proof(written_libraries, mappings, tmp_path):
    # only a library that holds the mux has the kit's mux table in its models
    holding = [library for library in written_libraries if MUX in library_cells(library)]
    assert holding, f"no library holds {MUX}"
    for library in holding:
        mapping = mappings[library]
        netlist = mapped_netlist(library, mapping)
        models  = kit_cell_models(library, tmp_path)

        # select inverted
        text, count = re.subn(r"(module ihp_mux2 \(z, a, b, s\);.*?assign z = )[^;]*;",
                              r"\1s ? a : b;", models.read_text(), flags=re.S)
        assert count == 1, f"{models.name} has no ihp_mux2 assign to rewrite"
        models.write_text(text)

        returncode, log = prove(
            tmp_path, f"wrong_mux_{library.stem}", SOURCE, netlist, [f"read_verilog {models}"]
        )
        assert_proof_failed(library, "proof with kit Verilog", returncode, log)


# ---------------------------------------------------------------------------
# UDP tables
# ---------------------------------------------------------------------------

AND_TABLE = """\
primitive nokit_and (z, a, b);
	output z;
	input a, b;

	table
//       a  b : z
         1  1 : 1;
         0  ? : 0;
         ?  0 : 0;
         x  1 : x;
	endtable
endprimitive
"""


def primitive(text):
    found = PRIMITIVE.findall(text)
    assert len(found) == 1
    return found[0]


def test_udp_and_table():
    assert udp_truth(*primitive(AND_TABLE)) == ("z", ["a", "b"], [("1", "1")])
    assert udp_module(*primitive(AND_TABLE)).splitlines()[3] == "  assign z = (a & b);"


def test_udp_kit_mux_table():
    primitives = {entry[0]: entry for entry in PRIMITIVE.findall(kit_file(KIT_UDP).read_text())}
    output, inputs, ones = udp_truth(*primitives["ihp_mux2"])
    assert (output, inputs) == ("z", ["a", "b", "s"])
    expected = [levels for levels in itertools.product("01", repeat=3)
                if (levels[1] if levels[2] == "1" else levels[0]) == "1"]
    assert ones == expected


@pytest.mark.parametrize("old, new, cause", [
    ("         ?  0 : 0;\n", "",                            "gives no row at a=1 b=0"),
    ("         ?  0 : 0;",   "         ?  0 : 1;",          r"gives \['0', '1'\] at a=0 b=0"),
    ("         1  1 : 1;",   "         1  1 : x;",          r"gives \['x'\] at a=1 b=1"),
    ("         1  1 : 1;",   "         1  1 1 : 1;",        "unreadable row '1 1 1 : 1'"),
    ("         1  1 : 1;",   "         1  1 : 1 : 1;",      "unreadable row '1 1 : 1 : 1'"),
    ("         1  1 : 1;",   "         1  r : 1;",          "unreadable row '1 r : 1'"),
    ("\toutput z;",          "\toutput z;\n\treg z;",       "sequential"),
    ("\ttable",              "\ttabel",                     "has no table"),
])
def test_udp_garbled_table(old, new, cause):
    assert AND_TABLE.count(old) == 1
    with pytest.raises(pytest.fail.Exception, match=cause):
        udp_truth(*primitive(AND_TABLE.replace(old, new)))
