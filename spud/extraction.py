import argparse
import re
import sys
from pathlib import Path

from spud.netlist import split_tokens

# Magic writes one device per finger. Fingers on the same gate, bulk and pair
# of diffusion nets become one instance with m, which ngspice multiplies
# exactly, where nf would change the width that the kit's models see.
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
DIFFUSION = ("ad", "as", "pd", "ps")
SIZE = ("w", "l")
MULTIPLIERS = ("m", "mult", "nf")


class ExtractionError(Exception):
    pass


# CARDS
# Continuation lines join their card, so that each device is one line.

def cards(text, path):
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined or not joined[-1][1].strip() or joined[-1][1].lstrip().startswith("*"):
                raise ExtractionError(f"{path}:{number}: a continuation line follows no card")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def number(path, line_number, name, text):
    try:
        return float(text)
    except ValueError:
        raise ExtractionError(f"{path}:{line_number}: {name} is '{text}', not a number")


# DEVICES

def split_device(path, line_number, card):
    fields = split_tokens(card)
    if fields is None:
        raise ExtractionError(f"{path}:{line_number}: unbalanced quote or brace")
    terminals = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            name, _, value = field.partition("=")
            if not name or not value:
                raise ExtractionError(f"{path}:{line_number}: cannot read '{field}'")
            parameters[name.lower()] = value
    if len(terminals) < 2:
        raise ExtractionError(f"{path}:{line_number}: '{fields[0]}' has no model")
    if any("=" in field for field in fields[1:len(terminals) + 1]):
        raise ExtractionError(f"{path}:{line_number}: '{fields[0]}' has parameters among its nets")
    return fields[0], terminals[:-1], terminals[-1], parameters


def transistor_key(path, line_number, nets, model, parameters):
    if len(nets) != 4:
        raise ExtractionError(f"{path}:{line_number}: a {model} needs 4 nets, not {len(nets)}")
    missing = [name for name in DIFFUSION + SIZE if name not in parameters]
    if missing:
        raise ExtractionError(f"{path}:{line_number}: the {model} has no {', '.join(missing)}")
    for name in DIFFUSION + SIZE:
        number(path, line_number, name, parameters[name])
    drain, gate, source, bulk = nets
    others = tuple(sorted((name, value) for name, value in parameters.items() if name not in DIFFUSION))
    return ("transistor", model.lower(), gate, bulk, tuple(sorted((drain, source))), others)


# MERGE

def merge(text, path="netlist"):
    output = []
    groups = {}
    inside = False
    subcircuits = 0
    for line_number, card in cards(text, path):
        word = card.split()[0].lower() if card.split() else ""
        if word == ".subckt":
            inside, subcircuits = True, subcircuits + 1
        elif word == ".ends":
            inside = False
        if not inside or not word.startswith("x"):
            output.append(card)
            continue

        name, nets, model, parameters = split_device(path, line_number, card)
        if any(multiplier in parameters for multiplier in MULTIPLIERS):
            output.append(card)
            continue
        if TRANSISTOR.fullmatch(model):
            key = transistor_key(path, line_number, nets, model, parameters)
            # a transistor with drain on source is a shorted dummy and stays alone
            if nets[0] == nets[2]:
                output.append(card)
                continue
        else:
            key = ("device", model.lower(), tuple(nets), tuple(sorted(parameters.items())))

        key = (subcircuits, *key)
        if key not in groups:
            groups[key] = {"card": card, "name": name, "nets": nets, "model": model, "parameters": parameters,
                           "members": []}
            output.append(key)
        groups[key]["members"].append((nets, parameters))
    if not subcircuits:
        raise ExtractionError(f"{path}: no .subckt")
    if inside:
        raise ExtractionError(f"{path}: the last .subckt has no .ends")

    lines = [f"* Parallel fingers merged by spud.extraction from {path}"]
    lines += [item if isinstance(item, str) else device_card(groups[item]) for item in output]
    merged = "\n".join(lines) + "\n"
    return merged, count_devices(merged)


# Each finger's diffusion is credited to the net it sits on, and the merged
# instance takes the mean per finger on each side.
def device_card(group):
    members = group["members"]
    count = len(members)
    if count == 1:
        return group["card"]
    parameters = dict(group["parameters"])
    nets = group["nets"]
    if TRANSISTOR.fullmatch(group["model"]):
        drain, gate, source, bulk = nets
        first, second = sorted((drain, source))
        totals = {first: [0.0, 0.0], second: [0.0, 0.0]}
        for (finger_drain, _, finger_source, _), values in members:
            totals[finger_drain][0] += float(values["ad"])
            totals[finger_drain][1] += float(values["pd"])
            totals[finger_source][0] += float(values["as"])
            totals[finger_source][1] += float(values["ps"])
        nets = [first, gate, second, bulk]
        parameters["ad"] = f"{totals[first][0] / count:.6g}"
        parameters["pd"] = f"{totals[first][1] / count:.6g}"
        parameters["as"] = f"{totals[second][0] / count:.6g}"
        parameters["ps"] = f"{totals[second][1] / count:.6g}"
    parameters["m"] = str(count)
    fields = [group["name"], *nets, group["model"], *(f"{name}={value}" for name, value in parameters.items())]
    return " ".join(fields)


def count_devices(text):
    return sum(1 for line in text.splitlines() if line[:1] in "xX")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spud.extraction",
                                     description="merge the parallel fingers of an extracted netlist into instances with m")
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    path = Path(arguments.extracted)
    try:
        if not path.is_file():
            raise ExtractionError(f"{path}: no such file")
        text = path.read_text()
        merged, devices = merge(text, path)
    except ExtractionError as error:
        print(f"spud.extraction: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(merged)
    print(f"wrote {arguments.output}, {devices} instances from {count_devices(text)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
