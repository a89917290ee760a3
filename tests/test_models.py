import math
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spud.cli import main
from spud.models import (
    ModelError,
    bvd_state,
    channel_model,
    charge_balance,
    classd_waveform,
    efficiency_classd,
    efficiency_published,
    equal_ratio,
    fundamental_fraction,
    half_period,
    harmonic,
    recycling_waveform,
    rise_time,
    settling_factor,
    sinc,
)
from spud.spec import load_channel_spec
from spud.symbolic import evaluate, symbolic_balance

ROOT = Path(__file__).resolve().parents[1]
SPEC = load_channel_spec(ROOT / "spec/channel.toml")


def run(capsys, argv):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


# CHARGE BALANCE

def test_equal_x_by_hand():
    balance = charge_balance([1, 1, 1, 1])
    assert balance.vflip_ratio == pytest.approx(4 / 6, abs=1e-12)
    assert balance.discharged == pytest.approx([5 / 6, 4 / 6, 3 / 6, 2 / 6], abs=1e-12)
    assert balance.charged == pytest.approx([4 / 6, 3 / 6, 2 / 6, 1 / 6], abs=1e-12)


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5, 8])
@pytest.mark.parametrize("x", [0.3, 1.0, 2.5])
def test_equal_x_reduces_to_closed_form(count, x):
    assert charge_balance([x] * count).vflip_ratio == pytest.approx(equal_ratio(count, x), abs=1e-12)


def test_unequal_x_in_any_order():
    orders = [(0.5, 1, 1.5, 2), (2, 1.5, 1, 0.5), (1.5, 0.5, 2, 1)]
    balances = [charge_balance(order) for order in orders]
    for balance in balances:
        assert round(balance.vflip_ratio, 4) == 0.6774
        assert balance.vflip_ratio == pytest.approx(balances[0].vflip_ratio, abs=1e-12)

    # the capacitor voltages do depend on the order
    assert balances[0].discharged[0] == pytest.approx(0.8925, abs=1e-4)
    assert balances[1].discharged[0] == pytest.approx(0.7849, abs=1e-4)


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_sympy_agrees(count):
    generator = random.Random(20261221 + count)
    for _ in range(3):
        x = [generator.uniform(0.2, 3.0) for _ in range(count)]
        for loss in ([0.0] * count, [generator.uniform(0.001, 0.02) for _ in range(count)]):
            discharged, charged = evaluate(count, x, loss)
            balance = charge_balance(x, loss)
            assert balance.discharged == pytest.approx(discharged, abs=1e-12)
            assert balance.charged == pytest.approx(charged, abs=1e-12)


def test_sympy_vflip_is_symmetric_in_x():
    x, loss, _, charged = symbolic_balance(3)
    vflip = charged[0].subs({symbol: 0 for symbol in loss})
    swapped = vflip.subs({x[0]: x[2], x[2]: x[0]}, simultaneous=True)
    assert (vflip - swapped).equals(0)


def test_switch_charge_by_hand():
    # n = 1, x = 1: D = (1 + V - q) / 2 and V = (D - q) / 2 give V = (1 - 3q) / 3
    assert charge_balance([1.0], loss=0.01).vflip_ratio == pytest.approx((1 - 3 * 0.01) / 3, abs=1e-12)


def test_switch_charge_per_capacitor_depends_on_the_order():
    first = charge_balance([1, 1, 1, 1], loss=[0.02, 0, 0, 0]).vflip_ratio
    last = charge_balance([1, 1, 1, 1], loss=[0, 0, 0, 0.02]).vflip_ratio
    assert first < 2 / 3 and last < 2 / 3
    assert abs(first - last) > 1e-3
    assert charge_balance([1, 1, 1, 1], loss=0.02).vflip_ratio < min(first, last)


def test_steady_state_is_the_fixed_point_of_a_half_period():
    x = (0.5, 1, 1.5, 2)
    balance = charge_balance(x)
    voltages, vflip = half_period(balance.charged, x)
    assert voltages == pytest.approx(balance.charged, abs=1e-12)
    assert vflip == pytest.approx(balance.vflip_ratio, abs=1e-12)


def test_settling_factor_matches_start_up_from_zero():
    x = (1, 1, 1, 1)
    factor = settling_factor(x)
    assert factor == pytest.approx(0.634, abs=0.001)
    target = charge_balance(x).vflip_ratio
    voltages = [0.0] * 4
    errors = []
    for _ in range(30):
        voltages, vflip = half_period(voltages, x)
        errors.append(target - vflip)
    assert errors[-1] / errors[-2] == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize(
    "x, loss, message",
    [
        ([], 0.0, "at least one"),
        ([1, -1], 0.0, "x_2 must be positive"),
        ([1, 0], 0.0, "x_2 must be positive"),
        ([1, float("nan")], 0.0, "x_2 must be positive"),
        ([1], -0.01, "zero or positive"),
        ([1, 1], [0.01], "1 switch charges given for 2"),
        ([1], 0.4, "no recycled charge"),
    ],
)
def test_bad_balance_input(x, loss, message):
    with pytest.raises(ModelError, match=message):
        charge_balance(x, loss)


# WAVEFORMS

def test_staircase_levels_and_edges():
    balance = charge_balance([1, 1, 1, 1])
    waveform = recycling_waveform(balance, 850e3, 12e-9)
    period = 1 / 850e3
    assert waveform.edges[0] == 0 and waveform.edges[-1] == pytest.approx(period)
    assert all(later > earlier for earlier, later in zip(waveform.edges, waveform.edges[1:]))
    assert waveform.edges[1] == pytest.approx(period / 2 - 9 * 12e-9)
    assert waveform.outp[:6] == pytest.approx([1, 5 / 6, 4 / 6, 3 / 6, 2 / 6, 0])
    assert waveform.outn[6:10] == pytest.approx([1 / 6, 2 / 6, 3 / 6, 4 / 6])
    assert waveform.outp[-1] == pytest.approx(balance.vflip_ratio)
    assert waveform.outn[10] == 1.0


def test_staircase_must_leave_a_plateau():
    # nine steps fill the 588.2 ns half period at 65.36 ns
    recycling_waveform(charge_balance([1, 1, 1, 1]), 850e3, 65.3e-9)
    with pytest.raises(ModelError, match="leave no plateau"):
        recycling_waveform(charge_balance([1, 1, 1, 1]), 850e3, 65.4e-9)


def test_square_wave_fundamental():
    square = classd_waveform(850e3)
    assert harmonic(square, 850e3) == pytest.approx(-4j / math.pi, abs=1e-12)
    assert abs(harmonic(square, 850e3, 2)) < 1e-12
    assert abs(harmonic(square, 850e3, 3)) == pytest.approx(4 / (3 * math.pi), abs=1e-12)


def test_staircase_fundamental_against_trapezoid():
    # equation 19 of the journal article, with the rise time that SPUD chooses
    waveform = recycling_waveform(charge_balance([1, 1, 1, 1]), 850e3, 12e-9)
    trapezoid = sinc(rise_time(4, 12e-9) * 850e3)
    assert fundamental_fraction(waveform, 850e3) == pytest.approx(trapezoid, rel=0.005)


# EFFICIENCY

def test_published_efficiency_by_hand():
    load = SPEC.load
    # x = 1, n = 4, 12 ns steps, beta taken as 1 at series resonance
    rise = 10 * 12e-9 * 850e3  # 0.102
    drive = 4 * (math.sin(math.pi * 0.102) / (math.pi * 0.102)) ** 2  # 3.8647
    recharge = math.pi**2 * 23.4e3 * 40e-12 * 850e3 * (1 - 2 / 3) ** 2  # 0.87248
    assert efficiency_published(2 / 3, 1.0, rise, load, 850e3) == pytest.approx(drive / (recharge + drive), rel=1e-9)
    assert efficiency_published(2 / 3, 1.0, rise, load, 850e3) == pytest.approx(0.8158, abs=1e-4)


def test_classd_efficiency_by_hand():
    load = SPEC.load
    # 4 / (2 pi^2 x 23.4k x 40p x 850k + 4) = 4 / (15.7046 + 4)
    assert efficiency_classd(1.0, load, 850e3) == pytest.approx(4 / (2 * math.pi**2 * 0.7956 + 4), rel=1e-9)
    assert efficiency_classd(1.0, load, 850e3) == pytest.approx(0.2030, abs=1e-4)


def test_classd_supply_efficiency_equals_equation_33():
    model = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9)
    assert model.charge.efficiency_classd == pytest.approx(model.efficiency_classd, rel=1e-12)


# SUPPLY CHARGE

def test_charge_ratio_by_hand():
    model = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9)
    motional = 8 * 1.8 / (math.pi**2 * 23.4e3 * 850e3)  # 73.35 pC for a square wave at resonance
    recycling = 2 * 40e-12 * 1.8 * (1 - 2 / 3) + motional * model.fundamental_recycling**2  # 48 pC + 70.84 pC
    classd = 4 * 40e-12 * 1.8 + motional  # 288 pC + 73.35 pC
    assert model.charge.motional_classd == pytest.approx(motional, rel=1e-6)
    assert model.charge.recycling == pytest.approx(recycling, rel=1e-6)
    assert model.charge.classd == pytest.approx(classd, rel=1e-6)
    assert model.charge.ratio == pytest.approx(recycling / classd, rel=1e-6)
    assert model.charge.ratio == pytest.approx(0.33, abs=0.01)


def test_motional_charge_against_plateau_current():
    # Second calculation: the supply carries the motional current only while a
    # plateau connects it, so integrate that current over both plateaus, with
    # every odd harmonic to the 99th.
    load = SPEC.load
    model = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9)
    for waveform, expected in ((model.recycling, model.charge.motional_recycling), (model.classd, model.charge.motional_classd)):
        plateau_end = waveform.edges[1]
        total = 0.0
        for order in range(1, 100, 2):
            omega = 2 * math.pi * 850e3 * order
            impedance = load.r_ohm + 1j * (omega * load.ls_h - 1 / (omega * load.cs_f))
            current = 1.8 * harmonic(waveform, 850e3, order) / impedance
            total += 2 * (current * (np.exp(1j * omega * plateau_end) - 1) / (1j * omega)).real
        assert total == pytest.approx(expected, rel=0.03)


def test_output_ground_by_hand():
    # 10 pF from each output to VSS: x = 40 / 50 and Vflip/VDD = 3.2 / 5
    model = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9, output_parasitic=4e-12, ground_cap=6e-12)
    assert model.balance.vflip_ratio == pytest.approx(0.64, abs=1e-12)
    recycling = 2 * 50e-12 * 1.8 * 0.36 + model.charge.motional_recycling
    classd = (4 * 40e-12 + 2 * 10e-12) * 1.8 + model.charge.motional_classd
    assert model.charge.recycling == pytest.approx(recycling, rel=1e-9)
    assert model.charge.classd == pytest.approx(classd, rel=1e-9)


def test_switch_charge_lowers_vflip():
    plain = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9)
    lossy = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9, switch_charge=0.5e-12)
    assert lossy.balance.loss == pytest.approx([0.5e-12 / (40e-12 * 1.8)] * 4)
    assert lossy.balance.vflip_ratio < plain.balance.vflip_ratio
    assert lossy.charge.ratio > plain.charge.ratio


# BVD STATE

def test_bvd_state_by_hand_for_a_square_wave():
    # At series resonance the current is in phase with (4 VDD / pi) sin(wt), so
    # it starts at zero and CS starts at its negative peak I / (w CS).
    load = SPEC.load
    current, cs_voltage = bvd_state(classd_waveform(850e3), load, 850e3, 1.8, highest_order=1)
    amplitude = 4 * 1.8 / math.pi / 23.4e3  # 97.9 uA
    assert abs(current) < 1e-3 * amplitude
    assert cs_voltage == pytest.approx(-amplitude / (2 * math.pi * 850e3 * 2e-12), rel=1e-4)


@pytest.mark.parametrize("mode", ["recycling", "classd"])
def test_bvd_state_is_periodic_in_ngspice(tmp_path, mode):
    # Second simulation: drive the bare BVD branch with the ideal differential
    # waveform from SPUD's initial conditions, and check that the state comes
    # back after two periods. A wrong sign or phase misses by the whole
    # amplitude, and the fundamental alone by 5% in class-D.
    model = channel_model(SPEC, [40e-12] * 4, 1.8, 12e-9)
    waveform = getattr(model, mode)
    current, cs_voltage = getattr(model, f"bvd_{mode}")
    points = []
    for repeat in range(3):
        for level, start, end in zip(waveform.differential, waveform.edges[:-1], waveform.edges[1:]):
            offset = repeat * waveform.period
            points.append(f"{offset + start + (1e-12 if start or repeat else 0):.6e} {level * 1.8:.6f}")
            points.append(f"{offset + end - 1e-12:.6e} {level * 1.8:.6f}")
    load = SPEC.load
    deck = tmp_path / "bvd.sp"
    deck.write_text(
        "\n".join(
            [
                "* BVD initial conditions",
                "VDRIVE outp 0 pwl(" + " ".join(points) + ")",
                f"RM outp a {load.r_ohm:g}",
                f"LS a b {load.ls_h:g} ic={current:.9e}",
                f"CS b 0 {load.cs_f:g} ic={cs_voltage:.9f}",
                ".control",
                "option klu",
                f"tran 1n {2 * waveform.period:.6e} uic",
                f"meas tran current_end find i(LS) at={2 * waveform.period:.6e}",
                f"meas tran cs_end find v(b) at={2 * waveform.period:.6e}",
                "quit",
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("current_end", "cs_end"):
            values[words[0]] = float(words[2])
    amplitude = 4 * 1.8 / math.pi / load.r_ohm
    assert abs(values["current_end"] - current) < 0.005 * amplitude
    assert abs(values["cs_end"] - cs_voltage) < 0.005 * amplitude / (2 * math.pi * 850e3 * load.cs_f)


# COMMAND

def test_model_command_done_when(capsys):
    code, out, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml"), "--x", "1", "1", "1", "1"])
    assert code == 0, err
    assert "vflip_ratio = 0.6667" in out.splitlines()
    values = figures(out)
    assert 0.32 <= values["charge_ratio"] <= 0.34
    assert values["vdd_v"] == 1.8


def test_model_command_from_the_repository_root():
    result = subprocess.run(
        [sys.executable, "-m", "spud", "model", "--cf", "40p", "40p", "40p", "40p", "--vdd", "1.62"],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vdd_v"] == 1.62
    assert values["vflip_v"] == pytest.approx(1.62 * 2 / 3, abs=1e-4)


def test_model_reads_the_sizing_file(capsys, tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(
        "[adiabatic_channel]\n"
        + "".join(f"flip_capacitor_{index}_pf = {value}\n" for index, value in enumerate((20, 40, 60, 80), start=1))
        + "step_time_ns = 12.0\n"
    )
    code, out, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml"), "--sizing", str(sizing)])
    assert code == 0, err
    assert round(figures(out)["vflip_ratio"], 4) == 0.6774


def test_model_needs_no_sizing_file_when_options_give_all(capsys, tmp_path):
    argv = ["model", "--spec", str(ROOT / "spec/channel.toml"), "--sizing", str(tmp_path / "absent.toml"), "--x", "1", "1", "1", "1"]
    code, out, err = run(capsys, argv + ["--step", "12n"])
    assert code == 0, err
    assert "vflip_ratio = 0.6667" in out.splitlines()
    code, out, err = run(capsys, argv)
    assert code != 0
    assert "absent.toml: cannot read" in err


def test_model_reads_the_project_sizing(capsys):
    code, out, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml"), "--sizing", str(ROOT / "design/sizing.toml")])
    assert code == 0, err
    assert 0.0 < figures(out)["vflip_ratio"] < 1.0


def test_model_plot(capsys, tmp_path):
    path = tmp_path / "staircase.png"
    code, _, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml"), "--x", "1", "1", "1", "1", "--plot", str(path)])
    assert code == 0, err
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def spec_text(**changes):
    text = (ROOT / "spec/channel.toml").read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize(
    "text, message",
    [
        ("[drive\nfrequency_hz = 850e3\n", "not valid TOML"),
        (spec_text(**{"cp_f = 40.0e-12": "cp_f = -40.0e-12"}), "load.cp_f must be positive"),
        (spec_text(**{"flip_capacitors = 4": "flip_capacitors = 0"}), "drive.flip_capacitors must be positive"),
        (spec_text(**{"flip_capacitors = 4": "flip_capacitors = 4.5"}), "drive.flip_capacitors must be a whole number"),
        (spec_text(**{"r_ohm = 23.4e3\n": ""}), "load.r_ohm is missing"),
        (spec_text(**{"frequency_hz = 850e3": "frequency_hz = \"fast\""}), "drive.frequency_hz is not a number"),
        (spec_text(**{"[load]": "[bvd]"}), "table \\[load\\] is missing"),
        (spec_text(**{"supply_min_v = 1.62": "supply_min_v = 2.5"}), "supply_min_v is above"),
    ],
)
def test_bad_spec_fails(capsys, tmp_path, text, message):
    path = tmp_path / "channel.toml"
    path.write_text(text)
    code, out, err = run(capsys, ["model", "--spec", str(path), "--x", "1", "1", "1", "1"])
    assert code != 0
    assert out == ""
    assert str(path) in err
    assert re.search(message, err), err


def test_missing_spec_fails(capsys, tmp_path):
    path = tmp_path / "absent.toml"
    code, _, err = run(capsys, ["model", "--spec", str(path), "--x", "1", "1", "1", "1"])
    assert code != 0
    assert f"{path}: cannot read" in err


@pytest.mark.parametrize(
    "options, message",
    [
        (["--x", "1", "1", "1"], "--x takes 4 values"),
        (["--x", "1", "1", "1", "1", "1"], "--x takes 4 values"),
        (["--cf", "40p", "-40", "40p", "40p"], "flipping capacitor 2 must be positive"),
        (["--x", "1", "1", "1", "-1"], "flipping capacitor 4 must be positive"),
        (["--x", "1", "1", "1", "1", "--vdd", "0"], "VDD must be positive"),
        (["--x", "1", "1", "1", "1", "--step", "70n"], "leave no plateau"),
        (["--x", "1", "1", "1", "1", "--ground-cap=-1p"], "zero or positive"),
        (["--x", "1", "1", "1", "1", "--output-parasitic=-5p", "--ground-cap", "10p"], "output parasitic must be zero or positive"),
        (["--x", "1", "1", "1", "1", "--output-parasitic", "10p", "--ground-cap=-5p"], "capacitance to ground must be zero or positive"),
        (["--x", "1", "1", "1", "1", "--switch-charge=-1p"], "zero or positive"),
        (["--x", "1", "1", "1", "1", "--switch-charge", "1p", "1p"], "2 switch charges given for 4"),
    ],
)
def test_bad_options_fail(capsys, options, message):
    code, out, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml")] + options)
    assert code != 0
    assert out == ""
    assert message in err


def test_garbled_number_fails(capsys):
    with pytest.raises(SystemExit) as exit:
        main(["model", "--spec", str(ROOT / "spec/channel.toml"), "--cf", "40p", "forty", "40p", "40p"])
    assert exit.value.code != 0
    assert "'forty' is not a number" in capsys.readouterr().err


@pytest.mark.parametrize(
    "sizing, message",
    [
        ("[flip_switch]\nlength_um = 0.15\n", "table \\[adiabatic_channel\\] is missing"),
        ("[adiabatic_channel]\nflip_capacitor_1_pf = 40\nstep_time_ns = 12\n", "flip_capacitor_2_pf is missing"),
        (
            "[adiabatic_channel]\n" + "".join(f"flip_capacitor_{index}_pf = 40\n" for index in range(1, 6)) + "step_time_ns = 12\n",
            "flip_capacitor_5_pf has no place",
        ),
        ("[adiabatic_channel]\n" + "".join(f"flip_capacitor_{index}_pf = 40\n" for index in range(1, 5)), "step_time_ns is missing"),
        ("[adiabatic_channel\n", "not valid TOML"),
    ],
)
def test_bad_sizing_fails(capsys, tmp_path, sizing, message):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing)
    code, out, err = run(capsys, ["model", "--spec", str(ROOT / "spec/channel.toml"), "--sizing", str(path)])
    assert code != 0
    assert out == ""
    assert re.search(message, err), err
