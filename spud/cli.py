import argparse
import re
import sys
from pathlib import Path

from spud.bench import write_drive_include, write_probe_include
from spud.compare import (SAMPLE_TOLERANCE, SWEEP_TOLERANCE, CompareError, compare_samples, compare_sweep,
                          done_records, judge, read_values)
from spud.drive import DriveError, read_limits
from spud.models import ModelError, channel_model, model_lines
from spud.netlist import NetlistError
from spud.runner import (RESULTS, RunnerError, bench_rows, find_row, load_setup, montecarlo_jobs, read_results, run,
                         sweep_jobs)
from spud.spec import SpecError, flip_capacitances, load_channel_spec, step_time
from spud.stress import StressError
from spud.views import ViewError, load_sizing, write_views
from spud.yields import YieldError, yield_figures, yield_lines

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE_PATTERN = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class UsageError(Exception):
    pass


# Numbers as SPICE writes them, 40p or 4e-11, with no unit letters after the scale.
def spice_value(text):
    match = VALUE_PATTERN.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


# NETLIST

def netlist(arguments):
    for path in write_views(arguments.root, arguments.sizing, arguments.build):
        print(f"wrote {path}")


# BENCH PARAMETERS

def bench(arguments):
    print(f"wrote {write_drive_include(arguments.output, arguments.spec, arguments.sizing)}")
    print(f"wrote {write_probe_include(arguments.probes, arguments.netlists)}")


# MODEL

def model(arguments):
    spec = load_channel_spec(arguments.spec)
    count = spec.flip_capacitors

    # sizing file only where the options leave a gap
    tables = None
    if (arguments.x is None and arguments.cf is None) or arguments.step is None:
        tables = load_sizing(arguments.sizing)

    if arguments.x is not None:
        option, given = "--x", arguments.x
        capacitances = [value * spec.load.cp_f for value in given]
    elif arguments.cf is not None:
        option, given = "--cf", arguments.cf
        capacitances = list(given)
    else:
        option, given = None, None
        capacitances = list(flip_capacitances(arguments.sizing, tables, count))
    if given is not None and len(given) != count:
        raise UsageError(f"{option} takes {count} values, because {spec.path} gives n = {count}, not {len(given)}")
    step = arguments.step if arguments.step is not None else step_time(arguments.sizing, tables)

    vdd = arguments.vdd if arguments.vdd is not None else spec.supply_nominal_v
    result = channel_model(
        spec,
        capacitances,
        vdd,
        step,
        output_parasitic=arguments.output_parasitic,
        ground_cap=arguments.ground_cap,
        switch_charge=arguments.switch_charge[0] if len(arguments.switch_charge) == 1 else arguments.switch_charge,
    )
    for line in model_lines(result):
        print(line)

    if arguments.plot:
        from spud.plot import plot_staircase

        plot_staircase(result, arguments.plot)


# RUNNER

def run_folder(arguments, default):
    return Path(arguments.runs) / (arguments.run or default)


def finish(failed):
    if failed:
        raise UsageError(f"{len(failed)} jobs failed, their folders hold run.log and post.log")


def sweep(arguments):
    setup = load_setup(arguments.config)
    bench, jobs = sweep_jobs(setup, arguments.row, per_point=arguments.per_point)
    folder = run_folder(arguments, f"sweep_{arguments.row}" + ("_per_point" if arguments.per_point else ""))
    results, failed = run(setup, bench, jobs, folder, arguments.jobs, arguments.resume, arguments.scheduler)

    # FIGURES
    figure = find_row(setup, arguments.row)["figure"].split(".", 1)[1]
    print(f"{'job':<12} {'temp':>6} {'vdd':>6} {figure:>14}")
    for record in sorted(done_records_of(results).values(), key=lambda record: record["job"]):
        for point in record["points"]:
            print(f"{record['job']:<12} {point['temp']:>6g} {point['vdd']:>6g} {point['figures'][figure]:>14.7g}")
    print(f"run folder {results.parent}")
    finish(failed)


def montecarlo(arguments):
    setup = load_setup(arguments.config)
    bench, jobs = montecarlo_jobs(setup, arguments.row, arguments.samples, arguments.first_seed)
    folder = run_folder(arguments, f"montecarlo_{arguments.row}_{len(jobs)}")
    results, failed = run(setup, bench, jobs, folder, arguments.jobs, arguments.resume, arguments.scheduler)
    finish(failed)
    report_yield(results.parent, arguments.limits)


def report_yield(folder, limits):
    vflip_min, charge_max = read_limits(limits)
    for line in yield_lines(yield_figures(Path(folder) / RESULTS, vflip_min, charge_max), folder):
        print(line)


def yield_report(arguments):
    report_yield(arguments.folder, arguments.limits)


def compare(arguments):
    setup = load_setup(arguments.config)
    records = done_records(Path(arguments.folder) / RESULTS)
    signoff = Path(arguments.signoff)
    rows = bench_rows(setup, arguments.bench)
    if any(record.get("mismatch") for record in records.values()):
        passes, differences = compare_samples(records, signoff / "spec" / arguments.bench)
        print(f"passes: runner {passes[0]}, signoff {passes[1]} of {len(records)}")
        for difference in differences:
            print(f"{difference.what}: runner {difference.runner:.7g}, signoff {difference.signoff:.7g}, "
                  f"{difference.relative:.3%} apart")
        tolerance, disagree = SAMPLE_TOLERANCE, passes[0] != passes[1]
    else:
        differences = compare_sweep(records, read_values(signoff / "spec" / "values.csv"), rows)
        tolerance, disagree = SWEEP_TOLERANCE, False

    worst, over = judge(differences, tolerance)
    for difference in over:
        print(f"over {tolerance:.1%}: {difference.what} at {difference.where}, runner {difference.runner:.7g}, "
              f"signoff {difference.signoff:.7g}")
    identical = sum(difference.runner == difference.signoff for difference in differences)
    print(f"{len(differences)} figures compared, {identical} identical, the largest difference {worst.relative:.4%} "
          f"({worst.what} at {worst.where}), {len(over)} over {tolerance:.1%}")
    if over or disagree:
        raise UsageError("the runner and signoff disagree")


def done_records_of(results):
    return {name: record for name, record in read_results(results).items() if record["status"] == "done"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spud")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("netlist", help="write the sized netlists and the layout sizes")
    views.add_argument("--root", default=".")
    views.add_argument("--sizing", default="design/sizing.toml")
    views.add_argument("--build", default="build")
    views.set_defaults(handler=netlist)

    benches = commands.add_parser("bench", help="write the drive bench's load, timing and start state, and the stress decks' probes")
    benches.add_argument("--spec", default="spec/channel.toml")
    benches.add_argument("--sizing", default="design/sizing.toml")
    benches.add_argument("--output", default="build/bench/channel_drive.spice")
    benches.add_argument("--netlists", default="build/netlist", help="folder of the channel's netlists")
    benches.add_argument("--probes", default="build/bench/channel_stress_probes.spice")
    benches.set_defaults(handler=bench)

    models = commands.add_parser("model", help="print the charge-balance, efficiency, supply-charge and BVD models")
    models.add_argument("--spec", default="spec/channel.toml")
    models.add_argument("--sizing", default="design/sizing.toml")
    ratios = models.add_mutually_exclusive_group()
    ratios.add_argument("--x", nargs="+", type=spice_value, metavar="X", help="Cf over CP, one per flipping capacitor")
    ratios.add_argument("--cf", nargs="+", type=spice_value, metavar="C", help="flipping capacitances, such as 40p")
    models.add_argument("--vdd", type=spice_value, help="supply, the middle of the specified range by default")
    models.add_argument("--step", type=spice_value, help="time each staircase level is held, such as 12n")
    models.add_argument("--output-parasitic", type=spice_value, default=0.0, metavar="C",
                        help="parasitic capacitance from each output to VSS")
    models.add_argument("--ground-cap", type=spice_value, default=0.0, metavar="C",
                        help="capacitance added from each output to ground")
    models.add_argument("--switch-charge", nargs="+", type=spice_value, default=[0.0], metavar="Q",
                        help="charge a flip switch takes per use, one for all or one per capacitor")
    models.add_argument("--plot", metavar="FILE.png", help="draw one period of the ideal staircase")
    models.set_defaults(handler=model)

    # RUNNER
    for name, about, default_row in (("sweep", "run a bench at a row's corners and points, a process per corner", "vflip_ratio"),
                                     ("montecarlo", "run a row's mismatch samples, a process per sample", "yield")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--config", default="signoff/adiabatic_channel.toml")
        command.add_argument("--row", default=default_row, help="the row whose corners, points or samples are run")
        command.add_argument("--runs", default="build/runs", help="folder of the run folders")
        command.add_argument("--run", help="name of the run folder")
        command.add_argument("--jobs", type=int, help="processes of the local pool, the cores by default")
        command.add_argument("--resume", action="store_true", help="go on with the run folder and skip its finished jobs")
        command.add_argument("--scheduler", metavar="ADDRESS", help="send the jobs to this Dask scheduler")
        if name == "sweep":
            command.add_argument("--per-point", action="store_true", help="one process for each point")
            command.set_defaults(handler=sweep)
        else:
            command.add_argument("--samples", type=int, help="the row's sample count by default")
            command.add_argument("--first-seed", type=int, default=1)
            command.add_argument("--limits", default="signoff/adiabatic_channel.limits.toml")
            command.set_defaults(handler=montecarlo)

    yields = commands.add_parser("yield", help="yield figures of a Monte Carlo run folder")
    yields.add_argument("folder")
    yields.add_argument("--limits", default="signoff/adiabatic_channel.limits.toml")
    yields.set_defaults(handler=yield_report)

    comparison = commands.add_parser("compare", help="compare a run folder with signoff's figures")
    comparison.add_argument("folder")
    comparison.add_argument("--config", default="signoff/adiabatic_channel.toml")
    comparison.add_argument("--signoff", default="build/signoff/adiabatic_channel", help="signoff's report folder")
    comparison.add_argument("--bench", default="drive")
    comparison.set_defaults(handler=compare)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (ViewError, SpecError, ModelError, UsageError, StressError, RunnerError, YieldError, CompareError,
            DriveError, NetlistError) as error:
        print(f"spud: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("spud: stopped", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
