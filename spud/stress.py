import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from spud.netlist import GROUND_NETS, NetlistError, flatten
from spud.raw import RawError, read_waveform

FIGURES = (
    "vgs_v",
    "vgd_v",
    "vds_v",
    "vgb_accumulation_v",
    "max_v",
    "vgb_any_v",
    "junction_forward_v",
    "peak_v",
)
LIMITED_FIGURES = FIGURES[:4]  # the four that make up max_v and peak_v
PREFIX_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_.]*")


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    kind: str
    path: str
    time: float
    figure: str  # source figure, for max_v


@dataclass(frozen=True)
class Dip:
    value: float
    output: str
    phase: str
    path: str
    time: float


# PORTS AND PROBES

def parse_pairs(entries, malformed, repeated):
    pairs = {}
    for entry in entries:
        key, _, value = entry.partition("=")
        key, value = key.strip().lower(), value.strip().lower()
        if not key or not value:
            raise StressError(malformed(entry))
        if key in pairs:
            raise StressError(repeated(key))
        pairs[key] = value
    return pairs


def parse_ports(entries):
    return parse_pairs(entries, lambda entry: f"port map entry {entry!r} is not PORT=NET",
                       lambda port: f"port {port.upper()} is mapped twice")


def parse_held_outputs(entries):
    return parse_pairs(entries, lambda entry: f"held output entry {entry!r} is not OUT=PHASE",
                       lambda output: f"output {output} is given twice in --held-output")


def probe_nets(netlists, subckt, instance, port_map, held_outputs=None, supply=None):
    nets = set()
    for device in flatten(netlists, subckt, instance, port_map):
        nets.update((device.drain, device.gate, device.source, device.bulk))
    for output, phase in (held_outputs or {}).items():
        nets.update((output.lower(), phase.lower()))
    if supply is not None:
        nets.add(supply.lower())
    return sorted(nets - set(GROUND_NETS))


# HELD LEVEL

# Level that the series stays at or above for a whole window of length hold, per window start.
def held_level(time, series, hold):
    if hold <= 0:
        return series
    count = len(time)
    end = time + hold
    complete = end <= time[-1]
    if not complete.any():
        return None
    last = np.searchsorted(time, end, side="right") - 1
    first = np.arange(count)

    # Range minimum over samples first..last from a table of minima over blocks of 2**level samples.
    table = [series]
    while 2 ** len(table) <= count:
        step = 2 ** (len(table) - 1)
        table.append(np.minimum(table[-1][:-step], table[-1][step:]))
    span = last - first + 1
    level = np.floor(np.log2(span)).astype(int)
    lowest = np.empty(count)
    for value in np.unique(level):
        rows = level == value
        block = table[value]
        lowest[rows] = np.minimum(block[first[rows]], block[last[rows] - 2 ** value + 1])

    # The window ends between samples, so its end point counts too.
    lowest = np.minimum(lowest, np.interp(end, time, series))
    return np.where(complete, lowest, -np.inf)


# STRESS

def device_stress(device, voltages):
    drain, gate, source, bulk = voltages
    if device.kind == "nfet":
        accumulation = np.maximum(bulk - gate, 0.0)
        forward = np.maximum(np.maximum(bulk - drain, bulk - source), 0.0)
    else:
        accumulation = np.maximum(gate - bulk, 0.0)
        forward = np.maximum(np.maximum(drain - bulk, source - bulk), 0.0)
    return {
        "vgs_v": np.abs(gate - source),
        "vgd_v": np.abs(gate - drain),
        "vds_v": np.abs(drain - source),
        "vgb_accumulation_v": accumulation,
        "vgb_any_v": np.abs(gate - bulk),
        "junction_forward_v": forward,
    }


def measure(netlists, subckt, instance, port_map, files, hold=0.0, held_outputs=None, supply=None):
    if not files:
        raise StressError("no waveform files given")
    if not hold >= 0:
        raise StressError(f"hold time {hold} is not zero or positive")
    held_outputs = {output.lower(): phase.lower() for output, phase in (held_outputs or {}).items()}
    if held_outputs and supply is None:
        raise StressError("--held-output needs --supply NET to set the hold threshold")
    if supply is not None and not held_outputs:
        raise StressError("--supply is given without a --held-output")
    supply = supply.lower() if supply is not None else None
    devices = flatten(netlists, subckt, instance, port_map)

    worst = {}
    dip = None
    held_somewhere = set()
    for name in files:
        wave = read_waveform(name)
        time = np.array(wave.data[:, 0])
        zero = np.zeros(len(time))
        if hold > 0 and not (time + hold <= time[-1]).any():
            raise StressError(f"{name}: the run is shorter than the hold time {hold:g} s")

        # Copy each column once, because a raw file's column is a strided view into the whole file.
        copies = {}

        def voltage(net):
            if net not in copies:
                series = wave.column(net)
                copies[net] = None if series is None else np.array(series)
            return copies[net]

        for device in devices:
            voltages = []
            for role in ("drain", "gate", "source", "bulk"):
                net = getattr(device, role)
                if net in GROUND_NETS:
                    voltages.append(zero)
                    continue
                series = voltage(net)
                if series is None:
                    raise StressError(f"{name}: no column v({net}) for the {role} of {device.name}")
                voltages.append(series)

            # first worst wins a tie
            stress = device_stress(device, voltages)
            stress["peak_v"] = np.max([stress[figure] for figure in LIMITED_FIGURES], axis=0)
            for figure, series in stress.items():
                # A held level never exceeds the series, so skip the window search when it cannot win.
                if figure in LIMITED_FIGURES:
                    if figure in worst and series.max() <= worst[figure].value:
                        continue
                    series = held_level(time, series, hold)
                index = int(np.argmax(series))
                value = float(series[index]) + 0.0  # turn -0.0 into 0.0
                if figure not in worst or value > worst[figure].value:
                    worst[figure] = Worst(value, device.name, device.kind, name, float(time[index]), figure)

        for output, phase in held_outputs.items():
            levels = {}
            for role, net in (("output", output), ("phase", phase), ("supply", supply)):
                levels[role] = voltage(net)
                if levels[role] is None:
                    raise StressError(f"{name}: no column v({net}) for the {role} of held output {output}")
            held = levels["phase"] > 0.5 * levels["supply"]
            if not held.any():
                continue
            held_somewhere.add(output)
            below = np.where(held, -levels["output"], -np.inf)
            index = int(np.argmax(below))
            value = float(below[index]) + 0.0
            if dip is None or value > dip.value:
                dip = Dip(value, output, phase, name, float(time[index]))

    highest = None
    for figure in LIMITED_FIGURES:
        if highest is None or worst[figure].value > highest.value:
            highest = worst[figure]
    worst["max_v"] = highest

    for output, phase in held_outputs.items():
        if output not in held_somewhere:
            raise StressError(
                f"held output {output} is never held: v({phase}) stays at or below half of v({supply}) in every file"
            )
    if held_outputs:
        worst["output_dip_v"] = dip
    return worst


# Figures are printed to the millivolt. ngspice holds node voltages to its relative
# tolerance of 1e-3, about 2 mV at 1.98 V, so a finer digit carries no information.
def report(worst, prefix):
    lines = []
    for figure in FIGURES:
        entry = worst[figure]
        name = f"{prefix}_{figure}"
        lines.append(f"{name} = {entry.value:.3f}")
        if figure == "vgb_accumulation_v" and entry.value == 0.0:
            lines.append(f"* {name}: no device reaches accumulation")
        elif figure == "junction_forward_v" and entry.value == 0.0:
            lines.append(f"* {name}: every junction stays reversed")
        else:
            source = f" {prefix}_{entry.figure}," if entry.figure != figure else ""
            lines.append(f"* {name}:{source} {entry.device} ({entry.kind}) in {entry.path} at time {entry.time:.6g} s")

    dip = worst.get("output_dip_v")
    if dip is not None:
        name = f"{prefix}_output_dip_v"
        if dip.value <= 0.0:
            lines.append(f"{name} = 0.000")
            lines.append(f"* {name}: no held output goes below VSS")
        else:
            lines.append(f"{name} = {dip.value:.3f}")
            lines.append(f"* {name}: {dip.output} held by {dip.phase} in {dip.path} at time {dip.time:.6g} s")
    return lines


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m spud.stress", description="Worst MOS terminal voltages in ngspice wrdata and raw files."
    )
    parser.add_argument("--netlist", required=True, action="append",
                        help="SPICE netlist holding the subcircuit or subcircuits below it, repeat per file")
    parser.add_argument("--subckt", required=True, help="subcircuit name")
    parser.add_argument("--instance", required=True, help="the bench's instance of the subcircuit, such as x1")
    parser.add_argument("--port", action="append", default=[], metavar="PORT=NET", help="bench net on a port, repeat per port")
    parser.add_argument("--prefix", required=True, help="figure name prefix")
    parser.add_argument("--hold", type=float, default=0.0, metavar="SECONDS",
                        help="count a voltage only where a device holds it this long (peak_v ignores this)")
    parser.add_argument("--held-output", action="append", default=[], metavar="OUT=PHASE",
                        help="bench output held at VSS while PHASE is above half the supply, repeat per output")
    parser.add_argument("--supply", metavar="NET", help="bench supply net, needed with --held-output")
    parser.add_argument("files", nargs="*", help="wrdata files, or ngspice raw files named *.raw")
    arguments = parser.parse_args(argv)

    try:
        if not PREFIX_PATTERN.fullmatch(arguments.prefix):
            raise StressError(f"prefix {arguments.prefix!r} is not a plain name")
        port_map = parse_ports(arguments.port)
        held_outputs = parse_held_outputs(arguments.held_output)
        worst = measure(arguments.netlist, arguments.subckt, arguments.instance, port_map, arguments.files,
                        arguments.hold, held_outputs, arguments.supply)
    except (StressError, NetlistError, RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(worst, arguments.prefix)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
