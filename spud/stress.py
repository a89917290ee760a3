import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GROUND_NETS = ("0", "gnd")
KIT_PREFIX = "sky130_fd_pr__"  # kit devices other than fets carry no MOS stress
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
class Unmapped:
    port: str  # top port with no --port entry


@dataclass
class Definition:
    name: str
    ports: tuple
    lines: list  # (line number, logical line) between .subckt and .ends
    path: str
    number: int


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


def parse_element(number, line):
    tokens = split_tokens(line)
    if tokens is None:
        raise StressError(f"line {number}: unbalanced quote or brace in {line!r}")

    positional = []
    parameters = []
    for position, token in enumerate(tokens):
        if "=" in token or token.lower() == "params:":
            parameters = tokens[position:]
            break
        positional.append(token)
    if parameters and parameters[0].lower() == "params:":
        parameters = parameters[1:]
    if any("=" not in word for word in parameters):
        raise StressError(f"line {number}: a bare word follows the parameters in {line!r}")
    if len(positional) < 2:
        raise StressError(f"line {number}: no model name in {line!r}")
    return positional[0], [net.lower() for net in positional[1:-1]], positional[-1].lower()


def mos_kind(model):
    if "nfet" in model:
        return "nfet"
    if "pfet" in model:
        return "pfet"
    return None


def read_netlists(netlists):
    definitions = {}
    for netlist in netlists:
        path = Path(netlist)
        if not path.is_file():
            raise StressError(f"{netlist}: netlist file missing")
        current = None

        try:
            for number, line in logical_lines(path.read_text()):
                words = line.split()
                keyword = words[0].lower()
                if keyword == ".subckt":
                    if current is not None:
                        raise StressError(f"line {number}: nested .subckt inside {current.name}")
                    if len(words) < 2:
                        raise StressError(f"line {number}: .subckt without a name")
                    name = words[1].lower()
                    if name in definitions:
                        first = definitions[name]
                        raise StressError(
                            f"line {number}: subcircuit {words[1]} is defined twice, "
                            f"first in {first.path} line {first.number}"
                        )
                    ports = []
                    for word in (split_tokens(line) or words)[2:]:
                        if "=" in word or word.lower() == "params:":
                            break
                        ports.append(word.lower())
                    current = Definition(name, tuple(ports), [], str(netlist), number)
                    definitions[name] = current
                elif keyword == ".ends":
                    if current is None:
                        raise StressError(f"line {number}: .ends without a .subckt")
                    current = None
                elif current is not None:
                    current.lines.append((number, line))
        except StressError as error:
            raise StressError(f"{netlist}: {error}") from None

        if current is not None:
            raise StressError(f"{netlist}: subcircuit {current.name} has no .ends")
    return definitions


def expand(definitions, definition, path, prefix, connections, stack, devices):
    def resolve(net):
        if net in connections:
            return connections[net]
        if net in GROUND_NETS:
            return net
        return f"{path}.{net}"

    for number, line in definition.lines:
        letter = line[0].lower()
        if letter not in "xm":
            continue
        try:
            name, nets, model = parse_element(number, line)
        except StressError as error:
            raise StressError(f"{definition.path}: {error}") from None
        where = f"{definition.path}: line {number}"

        if letter == "x" and model in definitions:
            child = definitions[model]
            if model in stack:
                chain = ", ".join((*stack, model))
                raise StressError(f"{where}: {name} makes subcircuit {model} instantiate itself ({chain})")
            if len(nets) != len(child.ports):
                raise StressError(
                    f"{where}: {name} connects {len(nets)} nets, subcircuit {model} has {len(child.ports)} ports"
                )
            inner = {port: resolve(net) for port, net in zip(child.ports, nets)}
            expand(definitions, child, f"{path}.{name.lower()}", f"{prefix}{name}.", inner, (*stack, model), devices)
            continue

        kind = mos_kind(model)
        if kind is not None:
            if len(nets) != 4:
                raise StressError(
                    f"{where}: {name} has {len(nets)} terminals, a MOS device needs drain, gate, source and bulk"
                )
            devices.append(Device(prefix + name, kind, *(resolve(net) for net in nets)))
        elif letter == "x" and not model.startswith(KIT_PREFIX):
            raise StressError(
                f"{where}: {name} uses {model}, which is neither a MOS device, "
                f"nor a subcircuit in the netlist files, nor a {KIT_PREFIX} device"
            )


# Devices of the subcircuit and of every instance below it, with their terminals on bench nets.
def flatten(netlists, subckt, instance, port_map):
    netlists = [netlists] if isinstance(netlists, (str, os.PathLike)) else list(netlists)
    if not netlists:
        raise StressError("no netlist file given")
    definitions = read_netlists(netlists)
    top = definitions.get(subckt.lower())
    if top is None:
        raise StressError(f"subcircuit {subckt} not found in {', '.join(str(name) for name in netlists)}")

    port_map = {port.lower(): net.lower() for port, net in port_map.items()}
    for port in port_map:
        if port not in top.ports:
            raise StressError(f"{top.path}: --port {port.upper()} names no port of {subckt}")
    connections = {port: port_map.get(port, Unmapped(port)) for port in top.ports}

    devices = []
    expand(definitions, top, instance.lower(), "", connections, (top.name,), devices)
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if isinstance(net, Unmapped):
                port = net.port.upper()
                raise StressError(
                    f"{top.path}: port {port} of {subckt} is used by {device.name} "
                    f"but has no --port {port}=NET entry"
                )
    if not devices:
        raise StressError(f"{top.path}: subcircuit {subckt} has no MOS device")
    return devices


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


def read_text(name):
    lines = Path(name).read_text().splitlines()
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

    check_finite(name, header, data)
    return Waveform(name, columns, data)


# Check in blocks of rows, so that a memory-mapped raw file is never copied whole.
def check_finite(name, names, data):
    block = max(1, 2 ** 22 // data.shape[1])
    for start in range(0, len(data), block):
        bad = ~np.isfinite(data[start:start + block])
        if bad.any():
            row, index = np.argwhere(bad)[0]
            row += start
            raise StressError(f"{name}: {names[index]} is {data[row, index]} at time {data[row, 0]:.6g} s")


def read_waveform(name):
    if not Path(name).is_file():
        raise StressError(f"{name}: waveform file missing")
    if str(name).lower().endswith(".raw"):
        return read_raw(name)
    return read_text(name)


# RAW FILES

RAW_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
RAW_EXTRA_KEYS = ("command",)  # the ngspice version line, not needed here


def read_raw_header(name, stream):
    header = {}
    names = []
    while True:
        raw_line = stream.readline()
        if not raw_line:
            raise StressError(f"{name}: raw file ends before its Binary: or Values: line")
        line = raw_line.decode("latin-1").rstrip("\r\n")
        key, colon, value = line.partition(":")
        key = key.strip().lower()

        if "variables" in header and key not in ("binary", "values"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise StressError(f"{name}: variable line {line!r} is not INDEX NAME TYPE")
            names.append(words[1].lower())
            continue
        if not colon:
            raise StressError(f"{name}: header line {line!r} does not parse")
        if key in ("binary", "values"):
            if value.strip():
                raise StressError(f"{name}: header line {line!r} does not parse")
            header["data"] = key
            break
        if key in RAW_KEYS or key == "variables":
            if key in header:
                raise StressError(f"{name}: header repeats {key.title()}: before its data")
            header[key] = value.strip()
        elif key not in RAW_EXTRA_KEYS:
            raise StressError(f"{name}: header line {line!r} does not parse")

    for key in (*RAW_KEYS, "variables"):
        if key not in header:
            raise StressError(f"{name}: raw header has no {key.title()}: line")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise StressError(f"{name}: plot {header['plotname']!r} is complex, only real data is read")
    if flags != ["real"]:
        raise StressError(f"{name}: raw flags {header['flags']!r} are not understood, only real is read")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise StressError(f"{name}: variable or point count in the raw header is not a whole number") from None
    if len(names) != count:
        raise StressError(f"{name}: raw header lists {len(names)} variables, No. Variables says {count}")
    if "time" not in names:
        raise StressError(f"{name}: raw file has no time variable")
    if names[0] != "time":
        raise StressError(f"{name}: time is not the first variable of the raw file")
    if points < 1:
        raise StressError(f"{name}: raw file holds no samples")
    return header["data"], names, points


def read_raw(name):
    with Path(name).open("rb") as stream:
        kind, names, points = read_raw_header(name, stream)
        offset = stream.tell()
        if kind == "binary":
            data = read_raw_binary(name, stream, offset, len(names), points)
        else:
            data = read_raw_values(name, stream.read(), len(names), points)

    check_finite(name, names, data)
    columns = {}
    for index, column in enumerate(names):
        columns.setdefault(column, index)
    return Waveform(str(name), columns, data)


def read_raw_binary(name, stream, offset, count, points):
    width = 8 * count
    size = stream.seek(0, os.SEEK_END) - offset
    held = size // width
    if size < points * width:
        if size % width:
            raise StressError(f"{name}: binary block is truncated inside point {held + 1} of {points}")
        raise StressError(f"{name}: binary block holds {held} points, the header says {points}")
    if size > points * width:
        stream.seek(offset + points * width)
        if stream.read(6) == b"Title:":
            raise StressError(f"{name}: raw file holds more than one plot, write one plot per file")
        raise StressError(f"{name}: binary block holds more than the {points} points of the header")
    return np.memmap(stream, dtype=np.float64, mode="r", offset=offset, shape=(points, count))


def read_raw_values(name, block, count, points):
    text = block.decode("latin-1")
    if re.search(r"^Title:", text, re.MULTILINE):
        raise StressError(f"{name}: raw file holds more than one plot, write one plot per file")
    words = text.split()
    width = count + 1  # point number, then one value per variable
    held = len(words) // width

    # A block cut inside its last number still splits into whole words, so the missing line end tells.
    if len(words) % width or not text.endswith("\n"):
        point = held + 1 if len(words) % width else held
        raise StressError(f"{name}: Values: block is truncated inside point {point} of {points}")
    if held != points:
        raise StressError(f"{name}: Values: block holds {held} points, the header says {points}")

    table = np.array(words, dtype=object).reshape(points, width)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise StressError(f"{name}: point numbers in the Values: block are out of sequence")
    try:
        return table[:, 1:].astype(np.float64)
    except ValueError:
        raise StressError(f"{name}: Values: block does not parse as real numbers") from None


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
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(worst, arguments.prefix)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
