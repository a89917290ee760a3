import cmath
import math
from dataclasses import dataclass

import numpy as np


BVD_ORDER = 999  # highest harmonic in the BVD start state


class ModelError(Exception):
    pass


# CHARGE BALANCE
# Voltages are ratios to VDD throughout.

@dataclass(frozen=True)
class Balance:
    x: tuple
    loss: tuple                # charge each capacitor's switch takes per use, over the moving output's capacitance times VDD
    discharged: tuple          # capacitor i after discharge step i
    charged: tuple             # capacitor i after charge step i

    @property
    def vflip_ratio(self):
        return self.charged[0]


def check_ratios(x):
    x = tuple(float(value) for value in x)
    if not x:
        raise ModelError("the charge balance needs at least one flipping capacitor")
    for index, value in enumerate(x, start=1):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"x_{index} must be positive, not {value}")
    return x


# one loss for all, or one per capacitor
def check_losses(loss, count):
    losses = tuple(float(value) for value in loss) if isinstance(loss, (list, tuple)) else (float(loss),) * count
    if len(losses) != count:
        raise ModelError(f"{len(losses)} switch charges given for {count} flipping capacitors")
    for value in losses:
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"the switch charge must be zero or positive, not {value}")
    return losses


def charge_balance(x, loss=0.0):
    x = check_ratios(x)
    count = len(x)
    loss = check_losses(loss, count)

    # Unknowns are charged, then discharged. In steady state a capacitor starts
    # its discharge step at the voltage its charge step left.
    matrix = np.zeros((2 * count, 2 * count))
    right = np.zeros(2 * count)
    for index in range(count):
        # discharge step
        row = index
        matrix[row, count + index] = 1 + x[index]
        matrix[row, index] -= x[index]
        if index == 0:
            right[row] = 1.0 - loss[index]
        else:
            matrix[row, count + index - 1] -= 1
            right[row] = -loss[index]

        # charge step, from VSS after the short
        row = count + index
        matrix[row, index] = 1 + x[index]
        matrix[row, count + index] -= x[index]
        if index < count - 1:
            matrix[row, index + 1] -= 1
        right[row] = -loss[index]

    solution = np.linalg.solve(matrix, right)
    balance = Balance(
        x=x,
        loss=loss,
        discharged=tuple(float(value) for value in solution[count:]),
        charged=tuple(float(value) for value in solution[:count]),
    )
    if balance.vflip_ratio <= 0:
        raise ModelError("the switch charge leaves no recycled charge")
    return balance


def equal_ratio(count, x):
    return count * x / (1 + (count + 1) * x)


# one half period from the load at VDD
def half_period(voltages, x, loss=0.0):
    voltages = [float(value) for value in voltages]
    loss = check_losses(loss, len(x))
    load = 1.0
    for index in range(len(x)):
        load = (load + voltages[index] * x[index] - loss[index]) / (1 + x[index])
        voltages[index] = load
    load = 0.0
    for index in reversed(range(len(x))):
        load = (load + voltages[index] * x[index] - loss[index]) / (1 + x[index])
        voltages[index] = load
    return voltages, load


# The largest eigenvalue of the affine half-period map is the factor by which
# an error in the capacitor voltages shrinks per half period.
def settling_factor(x, loss=0.0):
    x = check_ratios(x)
    count = len(x)
    origin, _ = half_period([0.0] * count, x, loss)
    columns = []
    for index in range(count):
        unit = [0.0] * count
        unit[index] = 1.0
        moved, _ = half_period(unit, x, loss)
        columns.append(np.subtract(moved, origin))
    return float(max(abs(np.linalg.eigvals(np.array(columns).T))))


# IDEAL WAVEFORMS
# one period from the rising edge of plateau +

@dataclass(frozen=True)
class Waveform:
    edges: tuple               # seconds, one more than there are levels
    outp: tuple
    outn: tuple

    @property
    def differential(self):
        return tuple(p - n for p, n in zip(self.outp, self.outn))

    @property
    def period(self):
        return self.edges[-1] - self.edges[0]


def recycling_waveform(balance, frequency, step_time):
    count = len(balance.x)
    period = 1 / frequency
    plateau = period / 2 - (2 * count + 1) * step_time
    if step_time <= 0 or plateau <= 0:
        raise ModelError(
            f"{2 * count + 1} steps of {step_time * 1e9:g} ns leave no plateau in a half period of {period / 2 * 1e9:g} ns"
        )

    # falling output, then the rising one, over one half period
    falling = [1.0] + list(balance.discharged) + [0.0] + [0.0] * count
    rising = [0.0] + [0.0] * count + [0.0] + list(reversed(balance.charged))
    half_edges = [0.0, plateau] + [plateau + (step + 1) * step_time for step in range(2 * count + 1)]

    edges = half_edges[:-1] + [period / 2 + edge for edge in half_edges]
    outp = tuple(falling + rising)
    outn = tuple(rising + falling)
    return Waveform(edges=tuple(edges), outp=outp, outn=outn)


def classd_waveform(frequency):
    period = 1 / frequency
    return Waveform(edges=(0.0, period / 2, period), outp=(1.0, 0.0), outn=(0.0, 1.0))


# complex amplitude, v(t) = Re(V exp(j h w t))
def harmonic(waveform, frequency, order=1):
    omega = 2 * math.pi * frequency * order
    total = 0j
    for level, start, end in zip(waveform.differential, waveform.edges[:-1], waveform.edges[1:]):
        total += level * (cmath.exp(-1j * omega * start) - cmath.exp(-1j * omega * end)) / (1j * omega)
    return 2 * total / waveform.period


# fundamental over a square wave's 4/pi
def fundamental_fraction(waveform, frequency):
    return abs(harmonic(waveform, frequency)) / (4 / math.pi)


# BVD LOAD

def motional_impedance(load, frequency, order=1):
    omega = 2 * math.pi * frequency * order
    return load.r_ohm + 1j * (omega * load.ls_h - 1 / (omega * load.cs_f))


def beta(load, frequency):
    return load.r_ohm / abs(motional_impedance(load, frequency))


# The branch runs R, LS, CS from OUTP to OUTN. The current is positive from
# OUTP into R, and the CS voltage is its OUTP side less its OUTN side.
def bvd_state(waveform, load, frequency, vdd, highest_order=BVD_ORDER):
    current = 0.0
    cs_voltage = 0.0
    for order in range(1, highest_order + 1, 2):
        phasor = vdd * harmonic(waveform, frequency, order) / motional_impedance(load, frequency, order)
        current += phasor.real
        cs_voltage += (phasor / (1j * 2 * math.pi * frequency * order * load.cs_f)).real
    return current, cs_voltage


# PUBLISHED EFFICIENCY
# equations 4 to 6 and 33 of the article

def sinc(value):
    if value == 0:
        return 1.0
    return math.sin(math.pi * value) / (math.pi * value)


# The staircase has 2n + 2 edges one step apart, so a trapezoid of the same
# fundamental rises over 2n + 2 steps.
def rise_time(count, step_time):
    return (2 * count + 2) * step_time


def efficiency_published(vflip_ratio, beta_value, rise_fraction, load, frequency):
    drive = 4 * beta_value**2 * sinc(rise_fraction) ** 2
    recharge = math.pi**2 * load.r_ohm * load.cp_f * frequency * (1 - vflip_ratio) ** 2
    return drive / (recharge + drive)


def efficiency_classd(beta_value, load, frequency):
    drive = 4 * beta_value**2
    return drive / (2 * math.pi**2 * load.r_ohm * load.cp_f * frequency + drive)


# SUPPLY CHARGE
# per period, s being the part of a square wave's fundamental that reaches R

def motional_charge(vdd, s, load, frequency):
    return 8 * vdd * s**2 / (math.pi**2 * load.r_ohm * frequency)


@dataclass(frozen=True)
class SupplyCharge:
    recycling: float
    classd: float
    motional_recycling: float
    motional_classd: float

    @property
    def ratio(self):
        return self.recycling / self.classd

    @property
    def efficiency_recycling(self):
        return self.motional_recycling / self.recycling

    @property
    def efficiency_classd(self):
        return self.motional_classd / self.classd


# output_ground on each output, to VSS
def supply_charge(vdd, vflip_ratio, s_recycling, s_classd, load, frequency, output_ground=0.0):
    motional_recycling = motional_charge(vdd, s_recycling, load, frequency)
    motional_classd = motional_charge(vdd, s_classd, load, frequency)
    recycling = 2 * (load.cp_f + output_ground) * vdd * (1 - vflip_ratio) + motional_recycling
    classd = (4 * load.cp_f + 2 * output_ground) * vdd + motional_classd
    return SupplyCharge(recycling, classd, motional_recycling, motional_classd)


# WHOLE CHANNEL

@dataclass(frozen=True)
class ChannelModel:
    vdd: float
    balance: Balance
    settling_factor: float
    beta: float
    fundamental_recycling: float
    fundamental_classd: float
    charge: SupplyCharge
    efficiency_published: float
    efficiency_classd: float
    bvd_recycling: tuple       # LS current, CS voltage
    bvd_classd: tuple
    recycling: Waveform
    classd: Waveform


def channel_model(spec, capacitances, vdd, step_time, output_parasitic=0.0, ground_cap=0.0, switch_charge=0.0):
    count = spec.flip_capacitors
    if len(capacitances) != count:
        raise ModelError(f"{len(capacitances)} flipping capacitors given, {spec.path} gives n = {count}")
    for name, value in (("VDD", vdd), ("the step time", step_time)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be positive, not {value}")
    for name, value in (("the output parasitic", output_parasitic), ("the capacitance to ground", ground_cap)):
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} must be zero or positive, not {value}")
    for index, value in enumerate(capacitances, start=1):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"flipping capacitor {index} must be positive, not {value}")

    load = spec.load
    frequency = spec.frequency_hz
    output_ground = output_parasitic + ground_cap
    moving = load.cp_f + output_ground
    x = [value / moving for value in capacitances]
    loss = tuple(value / (moving * vdd) for value in check_losses(switch_charge, count))
    balance = charge_balance(x, loss)

    recycling = recycling_waveform(balance, frequency, step_time)
    classd = classd_waveform(frequency)
    beta_value = beta(load, frequency)
    fraction_recycling = fundamental_fraction(recycling, frequency)
    fraction_classd = fundamental_fraction(classd, frequency)
    charge = supply_charge(
        vdd,
        balance.vflip_ratio,
        beta_value * fraction_recycling,
        beta_value * fraction_classd,
        load,
        frequency,
        output_ground,
    )
    rise_fraction = rise_time(count, step_time) * frequency

    return ChannelModel(
        vdd=vdd,
        balance=balance,
        settling_factor=settling_factor(x, loss),
        beta=beta_value,
        fundamental_recycling=fraction_recycling,
        fundamental_classd=fraction_classd,
        charge=charge,
        efficiency_published=efficiency_published(balance.vflip_ratio, beta_value, rise_fraction, load, frequency),
        efficiency_classd=efficiency_classd(beta_value, load, frequency),
        bvd_recycling=bvd_state(recycling, load, frequency, vdd),
        bvd_classd=bvd_state(classd, load, frequency, vdd),
        recycling=recycling,
        classd=classd,
    )


def model_lines(model):
    balance = model.balance
    lines = [f"vdd_v = {model.vdd:.4f}"]
    lines += [f"x_{index} = {value:.4f}" for index, value in enumerate(balance.x, start=1)]
    lines.append(f"vflip_ratio = {balance.vflip_ratio:.4f}")
    lines.append(f"vflip_v = {balance.vflip_ratio * model.vdd:.4f}")
    lines += [f"capacitor_{index}_discharge_ratio = {value:.4f}" for index, value in enumerate(balance.discharged, start=1)]
    lines += [f"capacitor_{index}_charge_ratio = {value:.4f}" for index, value in enumerate(balance.charged, start=1)]
    lines.append(f"settling_factor = {model.settling_factor:.4f}")
    lines.append(f"beta = {model.beta:.4f}")
    lines.append(f"fundamental_recycling = {model.fundamental_recycling:.4f}")
    lines.append(f"fundamental_classd = {model.fundamental_classd:.4f}")
    charge = model.charge
    lines.append(f"charge_recycling_pc = {charge.recycling * 1e12:.3f}")
    lines.append(f"charge_classd_pc = {charge.classd * 1e12:.3f}")
    lines.append(f"motional_charge_recycling_pc = {charge.motional_recycling * 1e12:.3f}")
    lines.append(f"motional_charge_classd_pc = {charge.motional_classd * 1e12:.3f}")
    lines.append(f"charge_ratio = {charge.ratio:.4f}")
    lines.append(f"efficiency_published = {model.efficiency_published:.4f}")
    lines.append(f"efficiency_classd = {model.efficiency_classd:.4f}")
    lines.append(f"efficiency_supply_recycling = {charge.efficiency_recycling:.4f}")
    lines.append(f"efficiency_supply_classd = {charge.efficiency_classd:.4f}")
    lines.append(f"ls_current_recycling_a = {model.bvd_recycling[0]:.6e}")
    lines.append(f"cs_voltage_recycling_v = {model.bvd_recycling[1]:.6f}")
    lines.append(f"ls_current_classd_a = {model.bvd_classd[0]:.6e}")
    lines.append(f"cs_voltage_classd_v = {model.bvd_classd[1]:.6f}")
    return lines
