# ---------------------------------------------------------------------------
# cli.py : zapcouple command line
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from . import bench, cells, characterise, liberty, structure
from .configs import ConfigurationError, configuration
from .folders import RUN_FOLDER, FolderError, RunFolder, output_folder
from .kit import Kit, KitError
from .runner import NGSPICE, NgspiceError, ToolError, require_tools, worker_count
from .sta import STA, StaError

CI_SAMPLE = Path("tests/cases/ci_sample.toml")
SAMPLE_CELLS = ("sg13g2_nand2_1",)


def library_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}.lib"


def sample_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}_nand2_1.lib"


def existing_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty {path} does not exist; run zapcouple characterise first")
    return path


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def command_characterise(arguments):
    config = configuration(arguments.config)
    require_tools([NGSPICE])
    kit = Kit()
    return characterise_library(arguments, kit, config)


def characterise_library(arguments, kit, config):
    start = time.monotonic()
    with RunFolder(Path(arguments.build) / "characterise" / config.name) as folder:
        tables, _ = characterise.characterise(kit, config, cells.LIBRARY_CELLS, folder.run,
                                              workers=arguments.workers)
    generator = f"zapcouple characterise --config {config.name}"
    path = liberty.write_liberty(library_path(arguments.build, config.name), f"zapcouple_{config.name}",
                                 kit, config, tables, generator)
    sample = [table for table in tables if table.cell in SAMPLE_CELLS]
    liberty.write_liberty(sample_path(arguments.build, config.name), f"zapcouple_{config.name}",
                          kit, config, sample, generator)
    print(f"wrote {path} ({len(tables)} cells) in {time.monotonic() - start:.0f} s")
    return 0


def bench_inputs(arguments):
    """Configuration, grid, Liberty, tools and kit of a bench run, before any simulation."""
    if arguments.signoff:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise KeyError("SIGNOFF_CORNER is not set; --signoff runs only under signoff")
        config = configuration(corner)
    else:
        config = configuration(arguments.config)
    cases = structure.load_grid(arguments.grid)
    lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.name)
    ranges = bench.check_library(existing_liberty(lib), cases)
    require_tools([NGSPICE, STA])
    kit = Kit()
    if arguments.signoff:
        setup = bench.signoff_setup(kit, config, lib.resolve())
        base = setup.work_dir
    else:
        base = Path(arguments.build) / "bench"
    out = Path(arguments.out) if arguments.out else output_folder(base, config.name, arguments.grid)
    if not arguments.signoff:
        setup = bench.standalone_setup(kit, config, lib, out / RUN_FOLDER)
    return setup, cases, ranges, out


def command_bench(arguments):
    setup, cases, ranges, out = bench_inputs(arguments)
    with RunFolder(out, arguments.grid) as folder:
        setup.work_dir = folder.run
        results = bench.prepare_cases(setup, cases, ranges)
        outside = bench.index_report(results)
        if outside:
            summary = bench.write_summary(results, folder.path / "summary.csv")
            for line in outside:
                print(f"outside the characterised indexes: {line}", file=sys.stderr)
            print(f"quiet_cases_outside_index = {sum(1 for result in results if result.index_faults)}")
            print(f"summary in {summary}, with no case simulated")
            return 1
        bench.simulate_cases(setup, results, workers=arguments.workers)
        summary = bench.write_summary(results, folder.path / "summary.csv")
    print(bench.table(results))
    print(f"summary in {summary}")

    # figures for signoff, one per line
    worst, error = bench.worst_path_error(results)
    print(f"quiet_cases = {len(results)}")
    print("quiet_cases_outside_index = 0")
    print(f"quiet_path_error_pct = {error:.4f}")
    print(f"worst quiet path: {worst.case.name}")
    return 0


def command_check(arguments):
    from . import checks
    config = configuration(arguments.config)
    case = structure.load_grid(arguments.grid)[0]
    lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.name)
    bench.check_library(existing_liberty(lib), [case])
    require_tools([NGSPICE, STA])
    kit = Kit()
    with RunFolder(output_folder(Path(arguments.build) / "check", config.name, arguments.grid),
                   arguments.grid) as folder:
        setup = bench.standalone_setup(kit, config, lib, folder.run)
        outcomes = checks.run_all(setup, case)
    failed = 0
    for outcome in outcomes:
        print(outcome.line())
        failed += not outcome.passed
    return 1 if failed else 0


def command_run(arguments):
    config = configuration("tt")
    structure.load_grid(arguments.grid)
    require_tools([NGSPICE, STA])
    kit = Kit()
    characterise_library(arguments, kit, config)
    arguments.config = config.name
    arguments.signoff = False
    arguments.liberty = None
    return command_bench(arguments)


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="zapcouple", description="Crosstalk timing bench for IHP SG13G2")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("--workers", type=int, default=None,
                     help=f"ngspice processes at once (default: cores granted, here {worker_count()})")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise at tt and run the CI sample")
    run.add_argument("--grid", default=str(CI_SAMPLE))
    run.add_argument("--out", default=None, help="summary folder (default: build/bench/tt/GRID)")
    run.set_defaults(handler=command_run)

    char = commands.add_parser("characterise", help="write the Liberty of one configuration")
    char.add_argument("--config", default="tt")
    char.set_defaults(handler=command_characterise)

    bench_parser = commands.add_parser("bench", help="run the structures of a grid file")
    bench_parser.add_argument("--config", default="tt")
    bench_parser.add_argument("--grid", default=str(CI_SAMPLE))
    bench_parser.add_argument("--liberty", default=None)
    bench_parser.add_argument("--out", default=None, help="summary folder (default: build/bench/CONFIG/GRID)")
    bench_parser.add_argument("--signoff", action="store_true",
                              help="take corner, models and cells from signoff's environment")
    bench_parser.set_defaults(handler=command_bench)

    check = commands.add_parser("check", help="independent checks on the first case of a grid")
    check.add_argument("--config", default="tt")
    check.add_argument("--grid", default=str(CI_SAMPLE))
    check.add_argument("--liberty", default=None)
    check.set_defaults(handler=command_check)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, NgspiceError, StaError, structure.GridError, liberty.LibertyError,
            ConfigurationError, FolderError, ToolError, bench.BenchError,
            KeyError, FileNotFoundError, ValueError) as error:
        # KeyError quotes its message when printed, so take the text itself
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"zapcouple: error: {message}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
