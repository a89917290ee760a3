import argparse
import math
import re
import sys
from pathlib import Path

from spud.models import ModelError, beta, channel_model, efficiency_published, rise_time
from spud.spec import SpecError, drawn_flip_capacitances, load_channel_spec, read_text, read_toml, step_time
from spud.views import ViewError, load_sizing

MEASURED = (
    "supply_v",
    "recycling_charge_1_pc",
    "recycling_charge_2_pc",
    "recycling_load_energy_pj",
    "vflip_outp_1_v",
    "vflip_outp_2_v",
    "vflip_outn_1_v",
    "vflip_outn_2_v",
    "classd_charge_1_pc",
    "classd_charge_2_pc",
    "classd_load_energy_pj",
    "classd_outp_max_v",
    "classd_outp_min_v",
    "classd_outn_max_v",
    "classd_outn_min_v",
)
# Supply charges, energies and the supply must be positive in a working run.
POSITIVE = ("supply_v", "recycling_charge_1_pc", "recycling_charge_2_pc", "recycling_load_energy_pj",
            "classd_charge_1_pc", "classd_charge_2_pc", "classd_load_energy_pj")
LINE = re.compile(r"(\w+) = (\S+)")

# An output that ends its charge staircase this close to VSS was never lifted
# by a capacitor, and its drifts would be ratios of noise.
FLIPPED = 0.1


class DriveError(Exception):
    pass


# MEASURED VALUES
# The deck writes one "name = value" line for each, the last period second.

def read_measured(path):
    path = Path(path)
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise DriveError(f"{path}:{number}: cannot read '{line.strip()}'")
        name, text_value = match[1], match[2]
        if name not in MEASURED:
            raise DriveError(f"{path}:{number}: {name} is not a drive measurement")
        if name in values:
            raise DriveError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise DriveError(f"{path}:{number}: {name} is '{text_value}', not a number")
        if not math.isfinite(value):
            raise DriveError(f"{path}:{number}: {name} is {text_value}")
        if name in POSITIVE and value <= 0:
            raise DriveError(f"{path}:{number}: {name} must be positive, not {text_value}")
        values[name] = value
    missing = [name for name in MEASURED if name not in values]
    if missing:
        raise DriveError(f"{path}: {', '.join(missing)} missing")
    return values


# LIMITS
# pass takes its two limits from the locked rows of the specification.

def row_limit(path, rows, name, bound):
    for row in rows:
        if row.get("name") == name:
            value = row.get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DriveError(f"{path}: row {name} has no {bound} limit")
            return float(value)
    raise DriveError(f"{path}: no row {name}")


def read_limits(path):
    try:
        rows = read_toml(path).get("spec", [])
    except SpecError as error:
        raise DriveError(str(error))
    return row_limit(path, rows, "vflip_ratio", "min"), row_limit(path, rows, "charge_ratio", "max")


# FIGURES

def relative_change_pct(previous, last):
    return abs(last - previous) / abs(last) * 100


def drive_figures(measured, spec, capacitances, step, vflip_min, charge_max):
    vdd = measured["supply_v"]
    outp = measured["vflip_outp_2_v"] / vdd
    outn = measured["vflip_outn_2_v"] / vdd
    vflip_ratio = min(outp, outn)
    if vflip_ratio < FLIPPED:
        raise DriveError(f"Vflip/VDD is {vflip_ratio:.4f}, so the outputs never flipped")

    vflip_drift = max(
        relative_change_pct(measured["vflip_outp_1_v"], measured["vflip_outp_2_v"]),
        relative_change_pct(measured["vflip_outn_1_v"], measured["vflip_outn_2_v"]),
    )
    charge_drift = max(
        relative_change_pct(measured["recycling_charge_1_pc"], measured["recycling_charge_2_pc"]),
        relative_change_pct(measured["classd_charge_1_pc"], measured["classd_charge_2_pc"]),
    )
    charge_ratio = measured["recycling_charge_2_pc"] / measured["classd_charge_2_pc"]

    # furthest that either output passes either rail in class-D mode
    classd_excursion = max(
        measured["classd_outp_max_v"] - vdd,
        measured["classd_outn_max_v"] - vdd,
        -measured["classd_outp_min_v"],
        -measured["classd_outn_min_v"],
    )

    # charge balance and supply charge of the drawn capacitors on the load
    load = spec.load
    model = channel_model(spec, capacitances, vdd, step)
    model_vflip = model.balance.vflip_ratio
    model_charge = model.charge.ratio

    # efficiency into R, against the published expression at the simulated Vflip
    frequency = spec.frequency_hz
    efficiency = measured["recycling_load_energy_pj"] / (vdd * measured["recycling_charge_2_pc"])
    fraction = rise_time(len(capacitances), step) * frequency
    equation = efficiency_published(vflip_ratio, beta(load, frequency), fraction, load, frequency)

    passed = vflip_ratio >= vflip_min and charge_ratio <= charge_max
    margin = min(vflip_ratio / vflip_min - 1, 1 - charge_ratio / charge_max)
    return {
        "vflip_ratio": vflip_ratio,
        "vflip_outp_ratio": outp,
        "vflip_outn_ratio": outn,
        "vflip_drift_pct": vflip_drift,
        "charge_drift_pct": charge_drift,
        "charge_ratio": charge_ratio,
        "classd_charge_pc": measured["classd_charge_2_pc"],
        "classd_excursion_v": classd_excursion,
        "vflip_model_ratio": model_vflip,
        "vflip_model_error_pct": abs(vflip_ratio - model_vflip) / model_vflip * 100,
        "charge_model_ratio": model_charge,
        "charge_model_error_pct": abs(charge_ratio - model_charge) / model_charge * 100,
        "efficiency_recycling": efficiency,
        "efficiency_equation": equation,
        "efficiency_error_pct": abs(efficiency - equation) / equation * 100,
        "pass": 1 if passed else 0,
        "pass_margin": margin,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spud.drive", description="figures of the channel drive bench")
    parser.add_argument("measured", help="the deck's drive.txt")
    parser.add_argument("--spec", default="spec/channel.toml")
    parser.add_argument("--sizing", default="design/sizing.toml")
    parser.add_argument("--limits", default="signoff/adiabatic_channel.limits.toml")
    arguments = parser.parse_args(argv)
    try:
        measured = read_measured(arguments.measured)
        spec = load_channel_spec(arguments.spec)
        tables = load_sizing(arguments.sizing)
        capacitances = drawn_flip_capacitances(arguments.sizing, tables, spec.flip_capacitors)
        step = step_time(arguments.sizing, tables)
        vflip_min, charge_max = read_limits(arguments.limits)
        figures = drive_figures(measured, spec, capacitances, step, vflip_min, charge_max)
    except (DriveError, SpecError, ViewError, ModelError) as error:
        print(f"spud.drive: {error}", file=sys.stderr)
        return 1
    # Seven digits, so that a margin a few thousandths wide keeps four of its own
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
