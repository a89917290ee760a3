import os
import re
from dataclasses import dataclass
from pathlib import Path

GROUND_NETS = ("0", "gnd")
KIT_PREFIX = "sky130_fd_pr__"  # kit devices other than fets carry no MOS stress


class NetlistError(Exception):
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


# READING

def logical_lines(text):
    number = 0
    current = None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {index}: continuation with no line to continue")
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
        raise NetlistError(f"line {number}: unbalanced quote or brace in {line!r}")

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
        raise NetlistError(f"line {number}: a bare word follows the parameters in {line!r}")
    if len(positional) < 2:
        raise NetlistError(f"line {number}: no model name in {line!r}")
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
            raise NetlistError(f"{netlist}: netlist file missing")
        current = None

        try:
            for number, line in logical_lines(path.read_text()):
                words = line.split()
                keyword = words[0].lower()
                if keyword == ".subckt":
                    if current is not None:
                        raise NetlistError(f"line {number}: nested .subckt inside {current.name}")
                    if len(words) < 2:
                        raise NetlistError(f"line {number}: .subckt without a name")
                    name = words[1].lower()
                    if name in definitions:
                        first = definitions[name]
                        raise NetlistError(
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
                        raise NetlistError(f"line {number}: .ends without a .subckt")
                    current = None
                elif current is not None:
                    current.lines.append((number, line))
        except NetlistError as error:
            raise NetlistError(f"{netlist}: {error}") from None

        if current is not None:
            raise NetlistError(f"{netlist}: subcircuit {current.name} has no .ends")
    return definitions


# FLATTENING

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
        except NetlistError as error:
            raise NetlistError(f"{definition.path}: {error}") from None
        where = f"{definition.path}: line {number}"

        if letter == "x" and model in definitions:
            child = definitions[model]
            if model in stack:
                chain = ", ".join((*stack, model))
                raise NetlistError(f"{where}: {name} makes subcircuit {model} instantiate itself ({chain})")
            if len(nets) != len(child.ports):
                raise NetlistError(
                    f"{where}: {name} connects {len(nets)} nets, subcircuit {model} has {len(child.ports)} ports"
                )
            inner = {port: resolve(net) for port, net in zip(child.ports, nets)}
            expand(definitions, child, f"{path}.{name.lower()}", f"{prefix}{name}.", inner, (*stack, model), devices)
            continue

        kind = mos_kind(model)
        if kind is not None:
            if len(nets) != 4:
                raise NetlistError(
                    f"{where}: {name} has {len(nets)} terminals, a MOS device needs drain, gate, source and bulk"
                )
            devices.append(Device(prefix + name, kind, *(resolve(net) for net in nets)))
        elif letter == "x" and not model.startswith(KIT_PREFIX):
            raise NetlistError(
                f"{where}: {name} uses {model}, which is neither a MOS device, "
                f"nor a subcircuit in the netlist files, nor a {KIT_PREFIX} device"
            )


# Devices of the subcircuit and of every instance below it, with their terminals on bench nets.
def flatten(netlists, subckt, instance, port_map):
    netlists = [netlists] if isinstance(netlists, (str, os.PathLike)) else list(netlists)
    if not netlists:
        raise NetlistError("no netlist file given")
    definitions = read_netlists(netlists)
    top = definitions.get(subckt.lower())
    if top is None:
        raise NetlistError(f"subcircuit {subckt} not found in {', '.join(str(name) for name in netlists)}")

    port_map = {port.lower(): net.lower() for port, net in port_map.items()}
    for port in port_map:
        if port not in top.ports:
            raise NetlistError(f"{top.path}: --port {port.upper()} names no port of {subckt}")
    connections = {port: port_map.get(port, Unmapped(port)) for port in top.ports}

    devices = []
    expand(definitions, top, instance.lower(), "", connections, (top.name,), devices)
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if isinstance(net, Unmapped):
                port = net.port.upper()
                raise NetlistError(
                    f"{top.path}: port {port} of {subckt} is used by {device.name} "
                    f"but has no --port {port}=NET entry"
                )
    if not devices:
        raise NetlistError(f"{top.path}: subcircuit {subckt} has no MOS device")
    return devices
