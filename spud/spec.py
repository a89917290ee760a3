import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    r_ohm: float
    ls_h: float
    cs_f: float
    cp_f: float


@dataclass(frozen=True)
class ChannelSpec:
    path: str
    frequency_hz: float
    flip_capacitors: int
    supply_min_v: float
    supply_max_v: float
    load: Load

    @property
    def supply_nominal_v(self):
        return (self.supply_min_v + self.supply_max_v) / 2


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})")


def read_toml(path):
    text = read_text(path)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})")


def positive(path, tables, table, key):
    name = f"{table}.{key}"
    block = tables.get(table)
    if not isinstance(block, dict):
        raise SpecError(f"{path}: table [{table}] is missing, so {name} has no value")
    if key not in block:
        raise SpecError(f"{path}: {name} is missing")
    return positive_value(path, name, block[key])


def positive_value(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: {name} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SpecError(f"{path}: {name} must be positive, not {value}")
    return value


def load_channel_spec(path="spec/channel.toml"):
    tables = read_toml(path)

    count = positive(path, tables, "drive", "flip_capacitors")
    if not isinstance(count, int):
        raise SpecError(f"{path}: drive.flip_capacitors must be a whole number, not {count}")

    spec = ChannelSpec(
        path=str(path),
        frequency_hz=float(positive(path, tables, "drive", "frequency_hz")),
        flip_capacitors=count,
        supply_min_v=float(positive(path, tables, "drive", "supply_min_v")),
        supply_max_v=float(positive(path, tables, "drive", "supply_max_v")),
        load=Load(
            r_ohm=float(positive(path, tables, "load", "r_ohm")),
            ls_h=float(positive(path, tables, "load", "ls_h")),
            cs_f=float(positive(path, tables, "load", "cs_f")),
            cp_f=float(positive(path, tables, "load", "cp_f")),
        ),
    )
    if spec.supply_min_v > spec.supply_max_v:
        raise SpecError(f"{path}: drive.supply_min_v is above drive.supply_max_v")
    return spec


# CHANNEL SIZES
# These take the tables of design/sizing.toml as spud.views.load_sizing
# returns them, with every value already checked.

CHANNEL_TABLE = "adiabatic_channel"


def flip_capacitances(path, tables, count):
    names = [f"flip_capacitor_{index}_pf" for index in range(1, count + 1)]
    capacitances = tuple(positive(path, tables, CHANNEL_TABLE, name) * 1e-12 for name in names)
    extra = sorted(
        key for key in tables[CHANNEL_TABLE]
        if key.startswith("flip_capacitor_") and key.endswith("_pf") and key not in names
    )
    if extra:
        raise SpecError(f"{path}: {CHANNEL_TABLE}.{extra[0]} has no place, because the specification gives n = {count}")
    return capacitances


def step_time(path, tables):
    return positive(path, tables, CHANNEL_TABLE, "step_time_ns") * 1e-9


# FLIPPING CAPACITOR UNITS
# Nominal area and perimeter coefficients of sky130_fd_pr__cap_mim_m3_1, from
# the kit's model card. The corners move them, and the benches take that from
# the kit.
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_PERIMETER_F_PER_UM = 0.19e-15
FLIP_CAPACITOR_KEY = re.compile(r"flip_capacitor_(\d+)_pf")


def mim_unit_capacitance(side_um):
    return MIM_AREA_F_PER_UM2 * side_um**2 + MIM_PERIMETER_F_PER_UM * 4 * side_um


# capacitor number to its count of whole units
def flip_capacitor_units(path, tables):
    block = tables.get(CHANNEL_TABLE, {})
    side = positive(path, tables, CHANNEL_TABLE, "flip_capacitor_unit_um")
    unit = mim_unit_capacitance(side)
    units = {}
    for key, value in block.items():
        match = FLIP_CAPACITOR_KEY.fullmatch(key)
        if not match:
            continue
        count = round(value * 1e-12 / unit)
        if count < 1:
            raise SpecError(f"{path}: {CHANNEL_TABLE}.{key} is less than half of one {side:g} um unit")
        units[int(match[1])] = count
    return units


def drawn_flip_capacitances(path, tables, count):
    flip_capacitances(path, tables, count)
    units = flip_capacitor_units(path, tables)
    unit = mim_unit_capacitance(tables[CHANNEL_TABLE]["flip_capacitor_unit_um"])
    return tuple(units[index] * unit for index in range(1, count + 1))
