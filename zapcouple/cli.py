# ---------------------------------------------------------------------------
# cli.py : zapcouple command line
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from . import bench, cells, characterise, liberty, structure
from .configs import configuration
from .kit import Kit, KitError
from .runner import NgspiceError, worker_count
from .sta import StaError

CI_SAMPLE = Path("tests/cases/ci_sample.toml")
SAMPLE_CELLS = ("sg13g2_nand2_1",)


def library_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}.lib"


def sample_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}_nand2_1.lib"


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def command_characterise(arguments):
    kit = Kit()
    config = configuration(arguments.config)
    work = Path(arguments.build) / "characterise" / config.name
    start = time.monotonic()
    tables, _ = characterise.characterise(kit, config, cells.LIBRARY_CELLS, work,
                                          workers=arguments.workers)
    generator = f"zapcouple characterise --config {config.name}"
    path = liberty.write_liberty(library_path(arguments.build, config.name), f"zapcouple_{config.name}",
                                 kit, config, tables, generator)
    sample = [table for table in tables if table.cell in SAMPLE_CELLS]
    liberty.write_liberty(sample_path(arguments.build, config.name), f"zapcouple_{config.name}",
                          kit, config, sample, generator)
    print(f"wrote {path} ({len(tables)} cells) in {time.monotonic() - start:.0f} s")
    return 0


def command_bench(arguments):
    kit = Kit()
    if arguments.signoff:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise KeyError("SIGNOFF_CORNER is not set; --signoff runs only under signoff")
        config = configuration(corner)
        lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, corner)
        setup = bench.signoff_setup(kit, config, lib.resolve())
    else:
        config = configuration(arguments.config)
        lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.name)
        setup = bench.standalone_setup(kit, config, lib, Path(arguments.build) / "bench" / config.name)
    if not setup.liberty.is_file():
        raise FileNotFoundError(f"Liberty {setup.liberty} does not exist; run zapcouple characterise first")

    cases = structure.load_grid(arguments.grid)
    results = bench.run_cases(setup, cases, workers=arguments.workers)
    summary = bench.write_summary(results, setup.work_dir / "summary.csv")
    print(bench.table(results))
    print(f"summary in {summary}")

    # figures for signoff, one per line
    worst, error = bench.worst_path_error(results)
    outside = sum(1 for result in results if result.index_faults)
    print(f"quiet_cases = {len(results)}")
    print(f"quiet_cases_outside_index = {outside}")
    print(f"quiet_path_error_pct = {error:.4f}")
    print(f"worst quiet path: {worst.case.name}")
    return 0


def command_check(arguments):
    from . import checks
    kit = Kit()
    config = configuration(arguments.config)
    lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.name)
    setup = bench.standalone_setup(kit, config, lib, Path(arguments.build) / "check" / config.name)
    case = structure.load_grid(arguments.grid)[0]
    outcomes = checks.run_all(setup, case)
    failed = 0
    for outcome in outcomes:
        print(outcome.line())
        failed += not outcome.passed
    return 1 if failed else 0


def command_run(arguments):
    arguments.config = "tt"
    command_characterise(arguments)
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
    run.set_defaults(handler=command_run)

    char = commands.add_parser("characterise", help="write the Liberty of one configuration")
    char.add_argument("--config", default="tt")
    char.set_defaults(handler=command_characterise)

    bench_parser = commands.add_parser("bench", help="run the structures of a grid file")
    bench_parser.add_argument("--config", default="tt")
    bench_parser.add_argument("--grid", default=str(CI_SAMPLE))
    bench_parser.add_argument("--liberty", default=None)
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
            KeyError, FileNotFoundError, ValueError) as error:
        print(f"zapcouple: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
