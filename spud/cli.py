import argparse
import re
import sys

from spud.bench import write_drive_include, write_probe_include
from spud.models import ModelError, channel_model, model_lines
from spud.netlist import NetlistError
from spud.spec import SpecError, flip_capacitances, load_channel_spec, step_time
from spud.stress import StressError
from spud.views import ViewError, load_sizing, write_views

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spud")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("netlist", help="write the sized netlists and the layout sizes")
    views.add_argument("--root", default=".")
    views.add_argument("--sizing", default="design/sizing.toml")
    views.add_argument("--build", default="build")
    views.set_defaults(run=netlist)

    benches = commands.add_parser("bench", help="write the drive bench's load, timing and start state, and the stress decks' probes")
    benches.add_argument("--spec", default="spec/channel.toml")
    benches.add_argument("--sizing", default="design/sizing.toml")
    benches.add_argument("--output", default="build/bench/channel_drive.spice")
    benches.add_argument("--netlists", default="build/netlist", help="folder of the channel's netlists")
    benches.add_argument("--probes", default="build/bench/channel_stress_probes.spice")
    benches.set_defaults(run=bench)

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
    models.set_defaults(run=model)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ViewError, SpecError, ModelError, UsageError, StressError, NetlistError) as error:
        print(f"spud: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
