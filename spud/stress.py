import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GROUND_NETS = ("0", "gnd")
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
class Device:
    name: str
    kind: str  # nfet or pfet
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    kind: str
    path: str
    time: float
    figure: str  # source figure, for max_v


@dataclass
class Waveform:
    path: str
    columns: dict  # lower-case name to index
    data: np.ndarray

    # Take a bare node name too, as wrdata writes it for "wrdata FILE x1.g".
    def column(self, net):
        for name in (f"v({net})", net):
            if name in self.columns:
                return self.data[:, self.columns[name]]
        return None


# NETLIST

def logical_lines(text):
    number = 0
    current = None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise StressError(f"line {index}: continuation with no line to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield number, current
        number, current = index, line
    if current is not None:
        yield number, current


def split_tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    token = ""
    quote = None
    depth = 0
    for char in line:
        if quote:
            token += char
            if char == quote:
                quote = None
        elif char in "'\"":
            token += char
            quote = char
        elif char == "{":
            token += char
            depth += 1
        elif char == "}":
            token += char
            depth -= 1
            if depth < 0:
                return None
        elif char.isspace() and depth == 0:
            if token:
                tokens.append(token)
            token = ""
        else:
            token += char
    if quote or depth:
        return None
    if token:
        tokens.append(token)
    return tokens


def parse_device(number, line):
    tokens = split_tokens(line)
    if tokens is None:
        raise StressError(f"line {number}: unbalanced quote or brace in {line!r}")

    positional = []
    for position, token in enumerate(tokens):
        if "=" in token:
            if any("=" not in rest for rest in tokens[position:]):
                raise StressError(f"line {number}: a bare word follows the parameters in {line!r}")
            break
        positional.append(token)
    if len(positional) < 2:
        raise StressError(f"line {number}: no model name in {line!r}")

    model = positional[-1].lower()
    if "nfet" in model:
        kind = "nfet"
    elif "pfet" in model:
        kind = "pfet"
    else:
        return None

    terminals = [net.lower() for net in positional[1:-1]]
    if len(terminals) != 4:
        raise StressError(
            f"line {number}: {positional[0]} has {len(terminals)} terminals, "
            f"a MOS device needs drain, gate, source and bulk"
        )
    return Device(positional[0], kind, *terminals)


def read_subckt(netlist, subckt):
    path = Path(netlist)
    if not path.is_file():
        raise StressError(f"{netlist}: netlist file missing")
    wanted = subckt.lower()
    found = 0
    ports = None
    devices = []
    inside = False

    try:
        for number, line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside:
                    raise StressError(f"line {number}: nested .subckt inside {subckt}")
                if len(words) > 1 and words[1].lower() == wanted:
                    found += 1
                    inside = True
                    ports = []
                    for word in (split_tokens(line) or words)[2:]:
                        if "=" in word or word.lower() == "params:":
                            break
                        ports.append(word.lower())
                continue
            if keyword == ".ends":
                inside = False
                continue
            if inside and keyword[0] in "xm":
                device = parse_device(number, line)
                if device is not None:
                    devices.append(device)
    except StressError as error:
        raise StressError(f"{netlist}: {error}") from None

    if found == 0:
        raise StressError(f"{netlist}: subcircuit {subckt} not found")
    if found > 1:
        raise StressError(f"{netlist}: subcircuit {subckt} is defined {found} times")
    if inside:
        raise StressError(f"{netlist}: subcircuit {subckt} has no .ends")
    if not devices:
        raise StressError(f"{netlist}: subcircuit {subckt} has no MOS device")
    return ports, devices


def parse_ports(entries):
    ports = {}
    for entry in entries:
        port, _, net = entry.partition("=")
        port, net = port.strip().lower(), net.strip().lower()
        if not port or not net:
            raise StressError(f"port map entry {entry!r} is not PORT=NET")
        if port in ports:
            raise StressError(f"port {port.upper()} is mapped twice")
        ports[port] = net
    return ports


def bench_nets(netlist, subckt, instance, ports, port_map):
    for port in port_map:
        if port not in ports:
            raise StressError(f"{netlist}: --port {port.upper()} names no port of {subckt}")

    def resolve(net, device):
        if net in ports:
            if net not in port_map:
                raise StressError(
                    f"{netlist}: port {net.upper()} of {subckt} is used by {device.name} "
                    f"but has no --port {net.upper()}=NET entry"
                )
            return port_map[net]
        if net in GROUND_NETS:
            return net
        return f"{instance}.{net}"

    return resolve


# WAVEFORMS

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_rows(name, numbered_lines, header):
    rows = []
    for number, line in numbered_lines:
        words = line.split()
        if not words:
            continue

        # Skip a header that repeats exactly: ngspice writes one per run when appendwrite is set.
        if [word.lower() for word in words] == header:
            continue
        if words[0].lower() == "time":
            raise StressError(f"{name}: line {number} starts a second header that differs from the first")
        if len(words) != len(header):
            raise StressError(f"{name}: line {number} has {len(words)} values, the header names {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StressError(f"{name}: line {number} does not parse as numbers") from None
    if not rows:
        raise StressError(f"{name}: waveform file has a header but no samples")
    return np.array(rows)


def read_waveform(name):
    path = Path(name)
    if not path.is_file():
        raise StressError(f"{name}: waveform file missing")
    lines = path.read_text().splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise StressError(f"{name}: waveform file is empty")

    header = lines[first].lower().split()
    if header[0] != "time":
        if all(is_number(word) for word in header):
            raise StressError(f"{name}: first line holds numbers, not column names (set wr_vecnames in the bench)")
        raise StressError(f"{name}: header does not start with a time column")
    if "time" in header[1:]:
        raise StressError(f"{name}: time column repeats (set wr_singlescale in the bench)")
    columns = {}
    for index, column in enumerate(header):
        columns.setdefault(column, index)

    # Read with numpy first. Fall back to reading line by line, which is slower but names the bad line.
    body = lines[first + 1:]
    data = None
    if any(line.strip() for line in body):
        try:
            data = np.loadtxt(body, comments=None, ndmin=2)
        except ValueError:
            pass
    if data is None or data.shape[1] != len(header):
        data = read_rows(name, enumerate(body, start=first + 2), header)

    bad = ~np.isfinite(data)
    if bad.any():
        row, index = np.argwhere(bad)[0]
        raise StressError(f"{name}: {header[index]} is {data[row, index]} at time {data[row, 0]:.6g} s")
    return Waveform(name, columns, data)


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


def measure(netlist, subckt, instance, port_map, files, hold=0.0):
    if not files:
        raise StressError("no waveform files given")
    if not hold >= 0:
        raise StressError(f"hold time {hold} is not zero or positive")
    ports, devices = read_subckt(netlist, subckt)
    port_map = {port.lower(): net.lower() for port, net in port_map.items()}
    resolve = bench_nets(netlist, subckt, instance.lower(), ports, port_map)
    terminals = [(device, [resolve(net, device) for net in (device.drain, device.gate, device.source, device.bulk)])
                 for device in devices]

    worst = {}
    for name in files:
        wave = read_waveform(name)
        time = wave.data[:, 0]
        zero = np.zeros(len(time))

        for device, nets in terminals:
            voltages = []
            for role, net in zip(("drain", "gate", "source", "bulk"), nets):
                if net in GROUND_NETS:
                    voltages.append(zero)
                    continue
                series = wave.column(net)
                if series is None:
                    raise StressError(f"{name}: no column v({net}) for the {role} of {device.name}")
                voltages.append(series)

            # first worst wins a tie
            stress = device_stress(device, voltages)
            stress["peak_v"] = np.max([stress[figure] for figure in LIMITED_FIGURES], axis=0)
            for figure, series in stress.items():
                if figure in LIMITED_FIGURES:
                    series = held_level(time, series, hold)
                    if series is None:
                        raise StressError(f"{name}: the run is shorter than the hold time {hold:g} s")
                index = int(np.argmax(series))
                value = float(series[index]) + 0.0  # turn -0.0 into 0.0
                if figure not in worst or value > worst[figure].value:
                    worst[figure] = Worst(value, device.name, device.kind, name, float(time[index]), figure)

    highest = None
    for figure in LIMITED_FIGURES:
        if highest is None or worst[figure].value > highest.value:
            highest = worst[figure]
    worst["max_v"] = highest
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
    return lines


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spud.stress", description="Worst MOS terminal voltages in ngspice wrdata files.")
    parser.add_argument("--netlist", required=True, help="flat SPICE netlist holding the subcircuit")
    parser.add_argument("--subckt", required=True, help="subcircuit name")
    parser.add_argument("--instance", required=True, help="the bench's instance of the subcircuit, such as x1")
    parser.add_argument("--port", action="append", default=[], metavar="PORT=NET", help="bench net on a port, repeat per port")
    parser.add_argument("--prefix", required=True, help="figure name prefix")
    parser.add_argument("--hold", type=float, default=0.0, metavar="SECONDS",
                        help="count a voltage only where a device holds it this long (peak_v ignores this)")
    parser.add_argument("files", nargs="*", help="wrdata files")
    arguments = parser.parse_args(argv)

    try:
        if not PREFIX_PATTERN.fullmatch(arguments.prefix):
            raise StressError(f"prefix {arguments.prefix!r} is not a plain name")
        port_map = parse_ports(arguments.port)
        worst = measure(arguments.netlist, arguments.subckt, arguments.instance, port_map, arguments.files,
                        arguments.hold)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(worst, arguments.prefix)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
