# ---------------------------------------------------------------------------
# cli.py : zapcouple command line
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from . import (annotate, baseline, bench, cells, characterise, checks, crosstalk, drift, hand, liberty, midpoints,
               steps, structure, study, summary)
from .configs import BASE, ConfigurationError, configuration, with_liberty
from .folders import (CHECK, FULL, QUIET_ONLY, RECORD_FILE, RUN_FOLDER, FolderError, RunFolder, check_writable,
                      grid_key, output_folder)
from .kit import Kit, KitError
from .runner import (NGSPICE, NgspiceError, ToolError, available_cores, require_tools, terminate_as_interrupt,
                     worker_count)
from .sta import STA, StaError

CI_SAMPLE = Path("tests/cases/ci_sample.toml")
NAND2_GRID = Path("tests/cases/nand2_1_grid.toml")
# The sample Liberty: sg13g2_nand2_1 and the aggressor's buffer and inverter, which every structure
# places, so that the sample is written at every corner and ABC can map with it.
SAMPLE_CELLS = ("sg13g2_nand2_1", structure.AGGRESSOR_DRIVER, structure.AGGRESSOR_SINK)


def library_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}.lib"


def sample_path(build, config_name):
    return Path(build) / "lib" / config_name / f"zapcouple_{config_name}_sample.lib"


def existing_liberty(path):
    path = Path(path)
    if path.is_dir():
        raise IsADirectoryError(f"{path} is a folder, not a Liberty file")
    if not path.is_file():
        raise FileNotFoundError(f"Liberty {path} does not exist; run zapcouple characterise first")
    return path


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def command_characterise(arguments):
    """One library a configuration, in the order given; every configuration and header is checked
    before the first simulation."""
    configs = [with_liberty(name) for name in arguments.config]
    repeated = sorted({name for name in arguments.config if arguments.config.count(name) > 1})
    if repeated:
        raise ValueError(f"--config names {', '.join(repeated)} more than once")
    if arguments.grid:
        structure.load_grid(arguments.grid)
    require_tools([NGSPICE])
    kit = Kit()
    for config in configs:
        kit.check_header_conditions(config.shipped_lib, config.vdd, config.header_temperature)
    for config in configs:
        characterise_library(arguments, kit, config, arguments.grid)
    return 0


def characterise_library(arguments, kit, config, grid=None):
    """The whole library of a configuration, or with a grid file only the cells that its
    structures place."""
    start = time.monotonic()
    names = structure.placed_cells(structure.load_grid(grid)) if grid else cells.LIBRARY_CELLS
    kit.check_header_conditions(config.shipped_lib, config.vdd, config.header_temperature)
    with RunFolder(Path(arguments.build) / "characterise" / config.name) as folder:
        tables, _ = characterise.characterise(kit, config, names, folder.run, workers=arguments.workers)
    generator = f"zapcouple characterise --config {config.name}" + (f" --grid {grid}" if grid else "")
    will_write(arguments, "Liberty", library_path(arguments.build, config.name))
    path = liberty.write_liberty(library_path(arguments.build, config.name), f"zapcouple_{config.name}",
                                 kit, config, tables, generator)
    sample = [table for table in tables if table.cell in SAMPLE_CELLS]
    missing = [name for name in SAMPLE_CELLS if name not in names]
    if not missing:
        will_write(arguments, "sample Liberty", sample_path(arguments.build, config.name))
        liberty.write_liberty(sample_path(arguments.build, config.name), f"zapcouple_{config.name}",
                              kit, config, sample, generator)
    else:
        print(f"no sample Liberty written, because {', '.join(missing)} is not characterised")
    print(f"wrote {path} ({len(tables)} cells: {', '.join(names)}) in {time.monotonic() - start:.0f} s")
    reruns = [f"{table.cell} {table.reruns}" for table in tables if table.reruns]
    print(f"points run again on their measured edge: {', '.join(reruns) if reruns else 'none'}")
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
    lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.liberty_name)
    ranges = bench.check_library(existing_liberty(lib), cases)
    require_tools([NGSPICE, STA])
    kit = Kit()
    kit.check_liberty_thresholds(lib, config.shipped_lib)
    if arguments.signoff:
        setup = bench.signoff_setup(kit, config, lib.resolve())
        base = setup.work_dir
    else:
        base = Path(arguments.build) / "bench"
    out = Path(arguments.out) if arguments.out else output_folder(base, config.name, arguments.grid,
                                                                  bench_kind(arguments))
    if not arguments.signoff:
        setup = bench.standalone_setup(kit, config, lib, out / RUN_FOLDER)
    return setup, cases, ranges, out


def bench_kind(arguments):
    return QUIET_ONLY if arguments.quiet_only else FULL


def refuse_report_in_folder(report, out):
    """A report must not stand on a file of the output folder."""
    target, folder = Path(report).resolve(), Path(out).resolve()
    if target in (folder / "summary.csv", folder / RECORD_FILE) or folder / RUN_FOLDER in target.parents:
        raise FolderError(f"report {report} would replace a file of the output folder {out}")


def command_bench(arguments):
    if arguments.quiet_only and (arguments.signoff or arguments.report):
        raise ValueError("--quiet-only runs no crosstalk, so it takes neither --signoff nor --report")
    if arguments.baseline and arguments.quiet_only:
        raise ValueError("--baseline compares every figure of a case, so it takes a full run, not --quiet-only")
    if arguments.report:
        check_writable(arguments.report)
    held = baseline.read_baseline(arguments.baseline) if arguments.baseline else None
    setup, cases, ranges, out = bench_inputs(arguments)
    if held:
        baseline.check_cases(held, setup.configuration.name, arguments.grid, [case.name for case in cases])
    will_write(arguments, "summary", out / "summary.csv")
    if arguments.report:
        refuse_report_in_folder(arguments.report, out)
        will_write(arguments, "report", arguments.report)
    with RunFolder(out, arguments.grid, setup.configuration.name, bench_kind(arguments)) as folder:
        setup.work_dir = folder.run
        results = bench.prepare_cases(setup, cases, ranges)
        outside = bench.index_report(results)
        if outside:
            summary_path = bench.write_summary(results, folder.path / "summary.csv")
            for line in outside:
                print(f"outside the characterised indexes: {line}", file=sys.stderr)
            print(f"quiet_cases_outside_index = {sum(1 for result in results if result.index_faults)}")
            print(f"summary in {summary_path}, with no case simulated")
            return 1
        bench.simulate_cases(setup, results, workers=arguments.workers)
        if not arguments.quiet_only:
            bench.run_crosstalk(setup, results, workers=arguments.workers)
            bench.annotate_cases(setup, results)
        summary_path = bench.write_summary(results, folder.path / "summary.csv")
        report = summary.report_of(summary_path, arguments.line) if arguments.report else None
    print(bench.table(results))
    if not arguments.quiet_only:
        print()
        print(bench.crosstalk_table(results))
        print()
        print(bench.study_table(results))
    print(f"summary in {summary_path}")

    # figures for signoff, one per line
    worst, error = bench.worst_path_error(results)
    print(f"quiet_cases = {len(results)}")
    print("quiet_cases_outside_index = 0")
    print(f"quiet_path_error_pct = {error:.4f}")
    print(f"worst quiet path: {worst.case.name}")
    if arguments.quiet_only:
        print("crosstalk not run (--quiet-only), so no crosstalk figure is printed")
        return 0
    print(f"crosstalk_cases = {sum(1 for result in results if result.annotated)}")
    for label in bench.TIMINGS:
        for kind in ("max", "min"):
            worst, error = bench.worst_annotated_error(results, label, kind)
            note = "" if label == bench.GATED_TIMING else ", a study figure that gates nothing"
            print(f"{label}_{kind}_path_error_pct = {error:.4f}")
            print(f"worst {label} {kind} path: {worst.case.name}{note}")
    noisy = [result.case.name for result in results if result.crosstalk.crossings > 1]
    edged = [f"{result.case.name} ({', '.join(result.crosstalk.edge_reasons)})" for result in results
             if result.crosstalk.edge_reasons]
    propagated = [f"{result.case.name} ({result.crosstalk.propagated_noise} of 4 extremes)" for result in results
                  if result.crosstalk.propagated_noise]
    print(f"noise_event_cases = {len(noisy)}" + (f": {', '.join(noisy)}" if noisy else ""))
    print(f"propagated_noise_cases = {len(propagated)}" + (f": {', '.join(propagated)}" if propagated else ""))
    print(f"window_edge_cases = {len(edged)}" + (f": {'; '.join(edged)}" if edged else ""))
    if arguments.report:
        print(f"report in {study.write_report(arguments.report, report)}")
    if held:
        regressions = baseline.compare(held, summary.read_summary(summary_path))
        for regression in regressions:
            print(regression.line())
        print(f"baseline_regressions = {len(regressions)}")
        print(f"compared with baseline {held.path}, bound {baseline.BOUND_PCT:g} % or {baseline.BOUND_PS:g} ps "
              f"whichever is larger, counts exact")
        # under signoff the printed figure gates, so the run itself still ends well
        if regressions and not arguments.signoff:
            return 1
    return 0


def command_baseline(arguments):
    """A baseline from the summary of a full bench run, written only by this command."""
    record, _ = summary.read_bench(arguments.summary)
    path = Path(arguments.out) if arguments.out else baseline.default_path(record["configuration"], record["grid"])
    will_write(arguments, "baseline", path)
    written, count = baseline.write_baseline(arguments.summary, path, arguments.line)
    print(f"wrote baseline {written} ({count} cases of {record['grid']} at {record['configuration']}) "
          f"from {arguments.summary}")
    return 0


def command_drift(arguments):
    """A run at another configuration against the tt baseline: the change of each figure, the
    STA errors at both, and histograms as text and images."""
    config = configuration(arguments.config)
    if config.name == BASE:
        raise ValueError(f"{BASE} is the configuration of the baselines; a {BASE} run is compared with "
                         f"zapcouple bench --baseline")
    cases = structure.load_grid(arguments.grid)
    held = baseline.read_baseline(arguments.baseline or baseline.default_path(BASE, arguments.grid))
    if held.configuration != BASE:
        raise baseline.BaselineError(f"baseline {held.path} is of configuration {held.configuration}; drift is "
                                     f"taken against a {BASE} baseline")
    lacking = [case.name for case in cases if held.case(case.name) is None]
    if lacking:
        raise baseline.BaselineError(f"baseline {held.path} lacks case {', '.join(lacking)}")
    grid = Path(arguments.grid).stem
    report_path = Path(arguments.report) if arguments.report else Path("reports") / f"drift_{config.name}_{grid}.md"
    check_writable(report_path)
    images = Path(arguments.build) / "drift" / config.name / grid

    if arguments.summary:
        record, run_cases = summary.read_bench(arguments.summary)
        wanted = {"configuration": config.name, "grid": grid_key(arguments.grid)}
        differing = [f"{key} {record[key]}" for key, value in wanted.items() if record[key] != value]
        if differing:
            raise ValueError(f"summary {arguments.summary} is of {', '.join(differing)}, not of "
                             f"configuration {config.name} and grid {arguments.grid}")
        summary_path = Path(arguments.summary)
    else:
        arguments.signoff, arguments.liberty, arguments.out, arguments.report = False, None, None, None
        arguments.quiet_only, arguments.baseline = False, None
        status = command_bench(arguments)
        if status:
            return status
        summary_path = output_folder(Path(arguments.build) / "bench", config.name, arguments.grid) / "summary.csv"
        run_cases = summary.read_summary(summary_path)

    drifted = drift.changes(held.cases, run_cases)
    will_write(arguments, "drift report", report_path)
    written = drift.write_images(images, drifted, run_cases, config.name)
    text = drift.report(arguments.line, grid=arguments.grid, configuration=config, base_name=BASE,
                        baseline=str(held.path), baseline_command=held.command, base_cases=held.cases,
                        run_cases=run_cases, image_paths=[str(path) for path in written])
    print(f"report in {study.write_report(report_path, text)}, images in {images}, from {summary_path}")
    return 0


def command_report(arguments):
    """Crosstalk report rebuilt from a bench summary and its folder record, simulating nothing."""
    if arguments.out:
        refuse_report_in_folder(arguments.out, Path(arguments.summary).parent)
        check_writable(arguments.out)
    text = summary.report_of(arguments.summary, arguments.line)
    if arguments.out:
        print(f"report in {study.write_report(arguments.out, text)}")
    else:
        print(text, end="")
    return 0


def command_check(arguments):
    config = configuration(arguments.config)
    case = structure.load_grid(arguments.grid)[0]
    lib = Path(arguments.liberty) if arguments.liberty else library_path(arguments.build, config.liberty_name)
    bench.check_library(existing_liberty(lib), [case])
    require_tools([NGSPICE, STA])
    kit = Kit()
    kit.check_liberty_thresholds(lib, config.shipped_lib)
    names = checks.check_names()
    unknown = sorted(set(arguments.checks or ()) - set(names))
    if unknown:
        raise ValueError(f"unknown checks {', '.join(unknown)} (known: {', '.join(names)})")
    with RunFolder(output_folder(Path(arguments.build) / "check", config.name, arguments.grid),
                   arguments.grid, config.name, CHECK) as folder:
        setup = bench.standalone_setup(kit, config, lib, folder.run)
        outcomes = checks.run_all(setup, case)
    judged = [outcome for outcome in outcomes if not arguments.checks or outcome.name in arguments.checks]
    for outcome in outcomes:
        print(outcome.line() + ("" if outcome in judged else "  (not judged in this call)"))
    failed = sum(not outcome.passed for outcome in judged)
    if arguments.checks:
        print(f"judged {len(judged)} of {len(outcomes)} checks: {', '.join(arguments.checks)}")
    return 1 if failed or not judged else 0


def command_run(arguments):
    config = configuration("tt")
    cases = structure.load_grid(arguments.grid)
    out = Path(arguments.out) if arguments.out else output_folder(Path(arguments.build) / "bench", config.name,
                                                                  arguments.grid)
    RunFolder(out, arguments.grid, config.name, FULL).check()
    held = baseline.default_path(config.name, arguments.grid)
    arguments.baseline = str(held) if held.is_file() else None
    if arguments.baseline:
        baseline.check_cases(baseline.read_baseline(held), config.name, arguments.grid,
                             [case.name for case in cases])
    else:
        print(f"no baseline {held} for {arguments.grid} at {config.name}, so the run is compared with none")
    require_tools([NGSPICE, STA])
    kit = Kit()
    characterise_library(arguments, kit, config)
    arguments.config = config.name
    arguments.signoff = False
    arguments.liberty = None
    arguments.report = None
    arguments.quiet_only = False
    return command_bench(arguments)


def study_cases(arguments, kit, folder_name=None):
    """Cases of a structure study, timed in OpenSTA and refused when one lies outside the
    indexes, before any simulation. The cases run at tt, whose library is written, in the
    folder named folder_name (tt unless given)."""
    config = configuration("tt")
    cases = structure.load_grid(arguments.grid)
    lib = library_path(arguments.build, config.name)
    ranges = bench.check_library(existing_liberty(lib), cases)
    with RunFolder(study_folder(arguments, folder_name or config.name), arguments.grid) as folder:
        setup = bench.standalone_setup(kit, config, lib, folder.run)
        bench.refuse_outside(bench.prepare_cases(setup, cases, ranges))
    return config, cases, lib


def study_folder(arguments, folder_name):
    return output_folder(Path(arguments.build) / arguments.command, folder_name, arguments.grid)


def structure_study(arguments, kit, workers, inputs, folder_name=None):
    config, cases, lib = inputs
    with RunFolder(study_folder(arguments, folder_name or config.name), arguments.grid) as folder:
        setup = bench.standalone_setup(kit, config, lib, folder.run)
        return bench.structure_study(setup, cases, workers=workers,
                                     singles=(1.0,) if arguments.command == "cost" else ())


def command_steps(arguments):
    """Every table value of one cell at each configuration, and the quiet figures of a grid,
    at the step rule against the 0.5 ps reference."""
    configs = [configuration(name) for name in arguments.configs]
    repeated = sorted({name for name in arguments.configs if arguments.configs.count(name) > 1})
    if repeated:
        raise ValueError(f"--configs names {', '.join(repeated)} more than once")
    cells.cell_spec(arguments.cell)
    if arguments.report:
        check_writable(arguments.report)
    require_tools([NGSPICE, STA])
    kit = Kit()
    grid = study_cases(arguments, kit) if arguments.grid else None
    if arguments.report:
        will_write(arguments, "report", arguments.report)
    tables = []
    for config in configs:
        with RunFolder(Path(arguments.build) / "steps" / config.name / arguments.cell) as folder:
            tables.append(study.table_study(kit, config, arguments.cell, folder.run,
                                            workers=arguments.workers))
        print("\n".join(study.table_lines(tables[-1])), flush=True)
    structures = structure_study(arguments, kit, arguments.workers, grid) if grid else None
    if structures is not None:
        print("\n".join(structures.lines()[-6:]))
    if arguments.report:
        text = study.step_report(arguments.line, tables, structures, RULE_TEXT)
        print(f"report in {study.write_report(arguments.report, text)}")
    misses = sum(len(table.misses) for table in tables)
    if structures is not None:
        misses += sum(not deviation.agrees for entry in structures.cases for deviation in entry.deviations)
    print(f"values outside the bound of {steps.AGREEMENT_PCT:g} % or {steps.AGREEMENT_PS:g} ps: {misses}")
    return 1 if misses else 0


def command_cost(arguments):
    """Core-seconds a characterisation point and a structure case, before and after the step
    rule, and a point of every library cell at the first and at the library index."""
    config = configuration(arguments.config)
    if arguments.report:
        check_writable(arguments.report)
    require_tools([NGSPICE, STA])
    kit = Kit()
    grid = study_cases(arguments, kit, config.name)
    if arguments.report:
        will_write(arguments, "report", arguments.report)
    workers = arguments.workers or worker_count()
    with RunFolder(Path(arguments.build) / "cost" / config.name / "characterise") as folder:
        costs = study.cost_study(kit, config, cells.LIBRARY_CELLS, folder.run, workers=workers)
    structures = structure_study(arguments, kit, workers, grid, config.name)
    structure_config = grid[0].name
    step = costs.step
    before, after = structures.per_case(study.SINGLE_LABEL), structures.per_case("rule")
    first = costs.library.indexes[study.BEFORE]
    print(f"step rule, characterisation points at the first index ({first.label()})")
    print(f"{'runs':<34} {'count':>6} {'before':>10} {'after':>10} {'ratio':>7}")
    print(f"{f'characterisation points ({config.name})':<34} {step.points:>6} "
          f"{step.per_point('uniform'):>10.3f} {step.per_point('rule'):>10.3f} {step.ratio:>7.2f}")
    print(f"{f'quiet structure cases ({structure_config})':<34} {len(structures.cases):>6} {before:>10.3f} "
          f"{after:>10.3f} {before / after:>7.2f}")
    print("core-seconds each, before and after the step rule, in one run")
    print()
    print(f"step rule at {config.name}, before at the first index ({first.label()}), after at the library "
          f"index ({costs.library.indexes[study.AFTER].label()})")
    print("\n".join(study.index_table(costs.library)))
    print(f"drive probes run once for each timing group, {costs.library.probe_seconds:.1f} core-s, "
          "counted at both indexes")
    if arguments.report:
        text = study.cost_report(arguments.line, costs, structures, workers, structure_config)
        print(f"report in {study.write_report(arguments.report, text)}")
    return 0


def axis_values(text):
    """A comma list of index points, in ps or fF."""
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of numbers") from None


def study_index(arguments):
    base = characterise.FIRST_INDEX if arguments.index == "first" else characterise.library_index()
    return characterise.Index(arguments.slews or base.slews_ps, arguments.loads or base.loads_ff)


def command_midpoints(arguments):
    """Every table of each cell at both middles of every index interval, against ngspice."""
    configs = [configuration(name) for name in arguments.configs]
    for name in arguments.cells:
        cells.cell_spec(name)
    for option, names in (("--configs", arguments.configs), ("--cells", arguments.cells)):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{option} names {', '.join(repeated)} more than once")
    index = study_index(arguments)
    if arguments.report:
        check_writable(arguments.report)
    require_tools([NGSPICE])
    kit = Kit()
    if arguments.report:
        will_write(arguments, "report", arguments.report)
    studies = []
    for config in configs:
        for name in arguments.cells:
            with RunFolder(Path(arguments.build) / "midpoints" / config.name / name) as folder:
                studies.append(midpoints.cell_study(kit, config, name, index, folder.run,
                                                    workers=arguments.workers))
            print("\n".join(midpoints.study_lines(studies[-1], arguments.lines)), flush=True)
    if arguments.report:
        text = midpoints.report(arguments.line, studies)
        print(f"report in {study.write_report(arguments.report, text)}")
    outside = sum(len(entry.outside) for entry in studies)
    print(f"midpoints outside {midpoints.TARGET_PCT:g} % or {midpoints.TARGET_PS:g} ps: {outside}")
    return 0


RULE_TEXT = (
    f"The expected output transition of a characterisation point is a tenth of its input slew "
    f"plus the transition that a drive probe at the configuration gives at its load. The probe runs "
    f"each arc at the smallest slew and two loads, and a straight line through the two transitions "
    f"and delays gives the drive at any load. The maximum step is the faster edge's expected "
    f"transition over {characterise.STEPS_PER_TRANSITION}. A point whose faster measured edge spans "
    f"fewer than {characterise.RERUN_STEPS} of those steps, as a buffered output does at a slow input, "
    f"is run again at a step of that measured transition over {characterise.RERUN_STEPS_PER_EDGE}. "
    f"Each edge runs on its own from the operating point, for the input ramp, the probe delay and "
    f"{characterise.SETTLE_CONSTANTS} expected time constants (the expected transition over the span "
    f"of the slew thresholds, ln 4 for 20 % to 80 %). The input ramp is cut into "
    f"{characterise.RAMP_SEGMENTS} collinear segments, because ngspice takes a time point at every "
    f"breakpoint. A structure case steps at an eighth of the fastest of its input slew and its STA "
    f"slews at the receiver pin and the output, at least 1 ps and at most 6 ps.")


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def parse_known_args(self, args=None, namespace=None):
        self.given = sys.argv[1:] if args is None else list(args)
        return super().parse_known_args(args, namespace)

    def error(self, message):
        # one line, as every other refusal, with no usage block
        text = " ".join(message.split()) + self.misplaced(message)
        self.exit(2, f"{self.prog}: error: {text} (see zapcouple --help)\n")

    def misplaced(self, message):
        """Advice for options of zapcouple itself that were given after the command."""
        prefix = "unrecognized arguments: "
        if not message.startswith(prefix):
            return ""
        own, commands = set(), set()
        for action in self._actions:
            if isinstance(action, argparse._SubParsersAction):
                commands.update(action.choices)
            elif not isinstance(action, argparse._HelpAction):
                own.update(action.option_strings)
        words = message[len(prefix):].split()
        found, moved = [], []
        for index, word in enumerate(words):
            name = word.split("=", 1)[0]
            if name not in own:
                continue
            found.append(name)
            if "=" in word:
                moved.append(word)
            else:
                value = words[index + 1] if index + 1 < len(words) else name.lstrip("-").upper()
                moved += [name, value]
        if not found:
            return ""
        command = next((word for word in getattr(self, "given", []) if word in commands), "COMMAND")
        return (f"; {' and '.join(found)} {'goes' if len(found) == 1 else 'go'} before the command, "
                f"as in zapcouple {' '.join(moved)} {command}")


def process_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is not a count of processes; give 1 or more")
    return count


def worker_option(text):
    count = process_count(text)
    cores = available_cores()
    if count > cores:
        raise argparse.ArgumentTypeError(f"{count} is more than the {cores} cores this process may run on; "
                                         f"give {cores} or fewer")
    return count


def parser():
    top = Parser(prog="zapcouple", description="Crosstalk timing bench for IHP SG13G2")
    top.add_argument("--build", default="build", help="build folder (default: build)")
    top.add_argument("--workers", type=worker_option, default=None,
                     help=f"ngspice processes at once, at most the {available_cores()} cores available "
                          f"(default: cores granted, here {worker_count()})")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="characterise at tt and run the CI sample")
    run.add_argument("--grid", default=str(CI_SAMPLE))
    run.add_argument("--out", default=None, help="summary folder (default: build/bench/tt/GRID)")
    run.set_defaults(handler=command_run)

    char = commands.add_parser("characterise", help="write the Liberty of each configuration given")
    char.add_argument("--config", nargs="+", default=["tt"])
    char.add_argument("--grid", default=None,
                      help="characterise only the cells that the structures of this grid file place "
                           "(default: the whole library)")
    char.set_defaults(handler=command_characterise)

    bench_parser = commands.add_parser("bench", help="run the structures of a grid file")
    bench_parser.add_argument("--config", default="tt")
    bench_parser.add_argument("--grid", default=str(CI_SAMPLE))
    bench_parser.add_argument("--liberty", default=None)
    bench_parser.add_argument("--out", default=None, help="summary folder (default: build/bench/CONFIG/GRID)")
    bench_parser.add_argument("--report", default=None, help="Markdown report of the crosstalk figures")
    bench_parser.add_argument("--quiet-only", action="store_true",
                              help="run the quiet half only, with no sweep, glitch run or annotation")
    bench_parser.add_argument("--signoff", action="store_true",
                              help="take corner, models and cells from signoff's environment")
    bench_parser.add_argument("--baseline", default=None,
                              help="compare every figure of each case with this baseline, and fail past the bound")
    bench_parser.set_defaults(handler=command_bench)

    base = commands.add_parser("baseline", help="write a baseline from the summary of a full bench run")
    base.add_argument("summary", help="summary.csv of a full bench run, beside its folder.toml")
    base.add_argument("--out", default=None, help="baseline file (default: baselines/CONFIG_GRID.csv)")
    base.set_defaults(handler=command_baseline)

    check = commands.add_parser("check", help="independent checks on the first case of a grid")
    check.add_argument("--config", default="tt")
    check.add_argument("--grid", default=str(CI_SAMPLE))
    check.add_argument("--liberty", default=None)
    check.add_argument("--checks", nargs="+", default=None,
                       help="judge only these checks; every check still runs and prints")
    check.set_defaults(handler=command_check)

    drifting = commands.add_parser("drift", help="run the bench at another configuration and report its drift "
                                                 "against the tt baseline")
    drifting.add_argument("--config", required=True)
    drifting.add_argument("--grid", default=str(CI_SAMPLE))
    drifting.add_argument("--baseline", default=None, help="tt baseline (default: baselines/tt_GRID.csv)")
    drifting.add_argument("--report", default=None, help="Markdown report (default: reports/drift_CONFIG_GRID.md)")
    drifting.add_argument("--summary", default=None,
                          help="report on the summary of an earlier full bench run at CONFIG, simulating nothing")
    drifting.set_defaults(handler=command_drift)

    report = commands.add_parser("report", help="rebuild the crosstalk report of a bench summary")
    report.add_argument("summary", help="summary.csv of a full bench run, beside its folder.toml")
    report.add_argument("--out", default=None, help="Markdown file to write (default: print the report)")
    report.set_defaults(handler=command_report)

    study_parser = commands.add_parser("steps", help="step rule against the 0.5 ps reference")
    study_parser.add_argument("--cell", default="sg13g2_nand2_1")
    study_parser.add_argument("--configs", nargs="+", default=["tt", "ss", "ff"])
    study_parser.add_argument("--grid", default=None, help="grid file of the structure study (default: none)")
    study_parser.add_argument("--report", default=None, help="Markdown report to write")
    study_parser.set_defaults(handler=command_steps)

    middle = commands.add_parser("midpoints", help="table values between index points against ngspice")
    middle.add_argument("--cells", nargs="+", default=list(cells.LIBRARY_CELLS))
    middle.add_argument("--configs", nargs="+", default=["tt"])
    middle.add_argument("--index", choices=("library", "first"), default="library",
                        help="the library's index or the first nine-by-nine one (default: library)")
    middle.add_argument("--slews", type=axis_values, default=None, help="slew index in ps, a comma list")
    middle.add_argument("--loads", type=axis_values, default=None, help="load index in fF, a comma list")
    middle.add_argument("--lines", type=process_count, default=midpoints.WORST_LINES,
                        help=f"worst midpoints printed for each cell (default: {midpoints.WORST_LINES})")
    middle.add_argument("--report", default=None, help="Markdown report to write")
    middle.set_defaults(handler=command_midpoints)

    cost = commands.add_parser("cost", help="core-seconds of the step rule and of each library cell "
                                            "at the first and the library index")
    cost.add_argument("--config", default="tt",
                      help="configuration of the characterisation points, built or only defined (default: tt)")
    cost.add_argument("--grid", default=str(NAND2_GRID), help="grid file of the structure cases, run at tt")
    cost.add_argument("--report", default=None, help="Markdown report to write")
    cost.set_defaults(handler=command_cost)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = None
    try:
        arguments = parser().parse_args(argv)
        arguments.line = " ".join(["zapcouple"] + argv)
        arguments.products = []
        with terminate_as_interrupt():
            return arguments.handler(arguments)
    except SystemExit as exit:
        # argparse has printed its one line, or the help
        return exit.code
    except KeyboardInterrupt as interrupt:
        cause = f" ({interrupt})" if str(interrupt) else ""
        print(f"zapcouple: interrupted{cause}; {kept_products(arguments)}", file=sys.stderr)
        return 130
    except (KitError, NgspiceError, StaError, structure.GridError, liberty.LibertyError,
            ConfigurationError, FolderError, ToolError, bench.BenchError,
            characterise.TimingError, steps.StepError, annotate.AnnotateError, crosstalk.SweepError,
            checks.CheckError, hand.HandError, summary.SummaryError, baseline.BaselineError, midpoints.MidpointError,
            drift.DriftError, KeyError, ValueError, OSError) as error:
        print(f"zapcouple: error: {error_text(error)}", file=sys.stderr)
        return 1


def error_text(error):
    # KeyError quotes its message when printed, so take the text itself
    if isinstance(error, KeyError) and error.args:
        text = str(error.args[0])
    elif isinstance(error, OSError) and error.filename is not None:
        where = error.filename if error.filename2 is None else f"{error.filename} to {error.filename2}"
        text = f"{where}: {(error.strerror or str(error)).lower()}"
    else:
        text = str(error)
    return " ".join(text.split())


# ---------------------------------------------------------------------------
# Result files and interrupts
# ---------------------------------------------------------------------------

def file_state(path):
    try:
        status = os.stat(path)
    except OSError:
        return None
    return status.st_ino, status.st_mtime_ns, status.st_size


def will_write(arguments, label, path):
    """Note a result file before the run can replace it, so an interrupt can tell whether it did."""
    arguments.products.append((label, Path(path), file_state(path)))


def kept_products(arguments):
    products = getattr(arguments, "products", None)
    if not products:
        return "no summary, Liberty or report was written"
    parts = []
    for label, path, before in products:
        after = file_state(path)
        if after == before:
            parts.append(f"the {label} {path} {'is unchanged' if before else 'was not written'}")
        else:
            parts.append(f"the {label} {path} was written before the interrupt")
    return ", ".join(parts)


if __name__ == "__main__":
    sys.exit(main())
