import math
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from bench_runner import BENCHES, ROOT, Run, read_figures, run_bench, run_post

CASES = ROOT / "tests" / "cases" / "drive"
DECK = BENCHES / "adiabatic_channel_drive.sp"
LIMITS = ROOT / "signoff" / "adiabatic_channel.limits.toml"
SPEC = tomllib.loads((ROOT / "spec" / "channel.toml").read_text())
COUNT = SPEC["drive"]["flip_capacitors"]
LOAD_CP_PF = SPEC["load"]["cp_f"] * 1e12
VDD = 1.8  # every stand-in run
STAND_INS = (
    "ideal",
    "outp_worse",
    "outn_worse",
    "vflip_below_limit",
    "vflip_above_limit",
    "leaky_outputs",
    "never_flips",
    "never_flips_pulled_up",
)


def limit(name, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


VFLIP_MIN = limit("vflip_ratio", "min")
CHARGE_MAX = limit("charge_ratio", "max")


def vflip_balance(x):
    # charge balance with every flipping capacitor x times CP
    return COUNT * x / (1 + (COUNT + 1) * x)


# POST SCRIPT
# The command of the channel's configuration, run as signoff runs it.

def post(folder, *options):
    return run_post("drive", folder, "adiabatic_channel", options)


def post_case(case, folder, *options):
    shutil.copy(CASES / f"{case}.txt", folder / "drive.txt")
    return post(folder, *options)


@dataclass
class Drive:
    run: Run
    measured: dict  # the deck's drive.txt
    post: subprocess.CompletedProcess
    figures: dict  # the post script's


def run_drive(case, folder):
    bench = run_bench(DECK, CASES / f"{case}.spice", folder, temp=27, vdd=VDD)
    written = folder / "drive.txt"
    measured = read_figures(written.read_text()) if written.is_file() else {}
    result = post(folder)
    return Drive(bench, measured, result, read_figures(result.stdout))


# Most of each run is ngspice loading the kit's models twice, so the stand-ins
# run four at a time to keep the file near 20 s.
@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    folders = {case: tmp_path_factory.mktemp(case) for case in STAND_INS}
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = dict(zip(folders, pool.map(run_drive, folders, folders.values())))
    return runs.__getitem__


def clean(result):
    assert not result.run.errors, result.run.errors
    assert result.post.returncode == 0, result.post.stderr
    return result.figures


# HAND CALCULATION

def test_ideal_channel_by_hand(drive):
    result = drive("ideal")
    figures = clean(result)

    # x = 40 pF / 40 pF = 1, so 4 / (1 + 5) = 0.6667.
    # The stand-in reads 0.6529 on OUTN and 0.6538 on OUTP. The load's motional
    # current moves the output during the 48 ns staircase, which the balance
    # leaves out, and the three periods end still settling from the deck's
    # pre-charge at 0.925 of the ideal levels. Run for eight periods the same
    # stand-in settles at 0.6553, so we allow 0.02.
    assert vflip_balance(1) == pytest.approx(0.6667, abs=1e-4)
    assert figures["vflip_ratio"] == pytest.approx(vflip_balance(1), abs=0.02)
    assert figures["vflip_outp_ratio"] == pytest.approx(figures["vflip_outn_ratio"], abs=0.002)

    # Class-D charges CP from -VDD to VDD twice a period, 4 * 40 pF * 1.8 V = 288 pC,
    # and the square wave's fundamental puts 8 VDD / (pi^2 R f) = 73.36 pC into R.
    motional_pc = 8 * VDD / (math.pi**2 * SPEC["load"]["r_ohm"] * SPEC["drive"]["frequency_hz"]) * 1e12
    assert motional_pc == pytest.approx(73.36, abs=0.01)
    assert result.measured["classd_charge_2_pc"] == pytest.approx(4 * LOAD_CP_PF * VDD + motional_pc, rel=0.002)

    # The stand-in has no capacitance to ground, so in each dead time the
    # outputs jump to the common mode of the twelve open switches' 1 Gohm, two
    # to VDD and ten to VSS or the empty capacitors, 1.8 V * 2 / 12 = 0.3 V.
    # CP holds 1.8 V across them, which puts the lower output at -0.6 V.
    assert figures["classd_excursion_v"] == pytest.approx(0.6, abs=0.002)
    assert figures["classd_charge_pc"] == result.measured["classd_charge_2_pc"]

    # Recycling takes 2 * 40 pF * 1.8 V * (1 - 0.6667) = 48.0 pC for CP and
    # 0.9827^2 * 73.36 = 70.84 pC for R, the staircase having 0.9827 of the
    # square wave's fundamental. 118.84 / 361.36 is the 0.3289 that
    # python3 -m spud model prints, and the stand-in reads 0.3295.
    assert figures["charge_ratio"] == pytest.approx(0.3289, abs=0.005)

    # Both model errors are magnitudes, the simulated Vflip being below the
    # balance and the charge ratio above the model here.
    for figure, model in (("vflip_model_error_pct", "vflip_model_ratio"), ("charge_model_error_pct", "charge_model_ratio")):
        simulated = figures[figure.replace("_model_error_pct", "_ratio")]
        assert figures[figure] == pytest.approx(abs(simulated - figures[model]) / figures[model] * 100, abs=0.01)
        assert figures[figure] > 0
    assert figures["charge_model_ratio"] == pytest.approx(0.3289, abs=5e-4)

    assert figures["pass"] == 1
    assert figures["pass_margin"] == pytest.approx(figures["vflip_ratio"] / VFLIP_MIN - 1, rel=1e-4)


# WORSE OUTPUT
# 400 ohm into C1 in series with CP is 8 ns against the 11 ns that S1P or S1N
# is closed, so that output's last step is left short, by 0.036 and 0.042 of
# VDD against the other output in these runs.

@pytest.mark.parametrize("case, worse, better", [("outp_worse", "outp", "outn"), ("outn_worse", "outn", "outp")])
def test_vflip_takes_the_worse_output(drive, case, worse, better):
    result = drive(case)
    figures = clean(result)

    assert figures[f"vflip_{worse}_ratio"] < figures[f"vflip_{better}_ratio"] - 0.02
    assert figures["vflip_ratio"] == figures[f"vflip_{worse}_ratio"]
    assert figures["vflip_ratio"] == min(figures["vflip_outp_ratio"], figures["vflip_outn_ratio"])
    written = result.measured[f"vflip_{worse}_2_v"] / result.measured["supply_v"]
    assert figures["vflip_ratio"] == pytest.approx(written, rel=1e-5)


# PASS LIMITS
# Like the ideal one, these stand-ins read about 0.011 under the charge balance.

def test_vflip_just_below_the_limit(drive):
    figures = clean(drive("vflip_below_limit"))

    # 25 pF, x = 0.625, 2.5 / 4.125 = 0.6061 by the balance and 0.5955 simulated
    assert figures["vflip_ratio"] == pytest.approx(vflip_balance(25 / LOAD_CP_PF), abs=0.015)
    assert figures["vflip_ratio"] < VFLIP_MIN
    assert figures["charge_ratio"] < CHARGE_MAX
    assert figures["pass"] == 0
    assert figures["pass_margin"] < 0
    assert figures["pass_margin"] == pytest.approx(figures["vflip_ratio"] / VFLIP_MIN - 1, rel=1e-4)


def test_vflip_just_above_the_limit(drive):
    figures = clean(drive("vflip_above_limit"))

    # 27 pF, x = 0.675, 2.7 / 4.375 = 0.6171 by the balance and 0.6064 simulated
    assert figures["vflip_ratio"] == pytest.approx(vflip_balance(27 / LOAD_CP_PF), abs=0.015)
    assert figures["vflip_ratio"] > VFLIP_MIN
    assert figures["pass"] == 1
    assert figures["pass_margin"] > 0


def test_charge_ratio_just_above_the_limit(drive):
    result = drive("leaky_outputs")
    figures = clean(result)

    # In class-D each output sits at VDD for about the half period less two
    # 2 ns dead times, so 19 kohm to VSS on each adds 2 * 94.7 uA * 584 ns = 110.7 pC.
    # The stand-in adds 110.0 pC to the ideal one.
    ideal = drive("ideal").measured["classd_charge_2_pc"]
    leak_pc = 2 * VDD / 19e3 * (SPEC["drive"]["frequency_hz"] ** -1 / 2 - 4e-9) * 1e12
    assert leak_pc == pytest.approx(110.7, abs=0.1)
    assert result.measured["classd_charge_2_pc"] - ideal == pytest.approx(leak_pc, rel=0.02)

    # 0.4540 simulated, with Vflip still clear of its limit
    assert CHARGE_MAX < figures["charge_ratio"] < CHARGE_MAX + 0.01
    assert figures["vflip_ratio"] > VFLIP_MIN
    assert figures["pass"] == 0
    assert figures["pass_margin"] == pytest.approx(1 - figures["charge_ratio"] / CHARGE_MAX, rel=1e-4)


# FAILURES
# Neither stand-in moves an output more than 2.1 mV off VSS by the end of its
# staircase. Without leakage OUTP and OUTN read -0.1 and -0.8 mV, and with
# 1 Mohm from VDD 2.0 and 1.3 mV. Both are far under the post script's floor
# of a tenth of VDD, so it stops.

NEVER_FLIPS = [
    "never_flips",
    "never_flips_pulled_up",
]


@pytest.mark.parametrize("case", NEVER_FLIPS)
def test_channel_that_never_flips_fails(drive, case):
    result = drive(case)
    assert result.run.errors or result.post.returncode != 0, result.post.stdout


@pytest.mark.parametrize("case", ["never_flips", "never_flips_pulled_up"])
def test_channel_that_never_flips_never_passes(drive, case):
    assert drive(case).figures.get("pass") != 1


# POST SCRIPT ALONE
# Hand-written drive.txt files on the ideal run's figures, 1.8 V supply.

@pytest.mark.parametrize(
    "case, worse, vflip_ratio, charge_ratio, passed, margin",
    [
        # 1.071 / 1.8 = 0.595, 0.595 / 0.60 - 1 = -0.00833
        ("vflip_outp_below", "outp", 0.595, 119.05 / 361.28, 0, -0.00833),
        ("vflip_outn_below", "outn", 0.595, 119.05 / 361.28, 0, -0.00833),
        # 163.8 / 360 = 0.455, 1 - 0.455 / 0.45 = -0.01111, with Vflip 1.116 / 1.8 = 0.62
        ("charge_above_outp_lower", "outp", 0.62, 0.455, 0, -0.01111),
        ("charge_above_outn_lower", "outn", 0.62, 0.455, 0, -0.01111),
        # 1.089 / 1.8 = 0.605 and 160.2 / 360 = 0.445, so the Vflip term of 0.00833 is the nearer
        ("just_inside", "outn", 0.605, 0.445, 1, 0.00833),
    ],
)
def test_pass_takes_the_worse_output(tmp_path, case, worse, vflip_ratio, charge_ratio, passed, margin):
    result = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)

    better = "outn" if worse == "outp" else "outp"
    assert figures["vflip_ratio"] == figures[f"vflip_{worse}_ratio"] < figures[f"vflip_{better}_ratio"]
    assert figures["vflip_ratio"] == pytest.approx(vflip_ratio, abs=1e-5)
    assert figures["charge_ratio"] == pytest.approx(charge_ratio, abs=1e-5)
    assert figures["pass"] == passed
    assert figures["pass_margin"] == pytest.approx(margin, abs=1e-5)


@pytest.mark.parametrize(
    "case, vflip_drift, charge_drift",
    [
        # OUTP 1.16 to 1.17 V against OUTN's 0.002 V, recycling 121 to 120 pC against class-D's 1 pC of 360
        ("drift_outp_recycling", 100 * 0.01 / 1.17, 100 * 1 / 120),
        # OUTN 1.18 down to 1.17 V against OUTP's 0.002 V, class-D 364 to 360 pC against recycling's 0.3 pC of 120
        ("drift_outn_classd", 100 * 0.01 / 1.17, 100 * 4 / 360),
    ],
)
def test_drift_takes_the_worse_output_and_mode(tmp_path, case, vflip_drift, charge_drift):
    result = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)

    assert figures["vflip_drift_pct"] == pytest.approx(vflip_drift, rel=1e-5)
    assert figures["charge_drift_pct"] == pytest.approx(charge_drift, rel=1e-5)


# Each case passes one rail by just over 0.3 V and the other by just under it.
@pytest.mark.parametrize(
    "case, excursion",
    [
        # OUTP 2.101 V is 0.301 V above 1.8 V, OUTN -0.298 V below VSS
        ("classd_outp_above", 0.301),
        # OUTP 2.098 V is 0.298 V above 1.8 V, OUTN -0.302 V below VSS
        ("classd_outn_below", 0.302),
    ],
)
def test_classd_excursion_takes_the_worse_rail(tmp_path, case, excursion):
    result = post_case(case, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)

    assert figures["classd_excursion_v"] == pytest.approx(excursion, abs=1e-6)
    assert figures["classd_charge_pc"] == 360


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_figure", "classd_load_energy_pj missing"),
        ("classd_missing", "classd_outp_max_v missing"),
        ("classd_garbled", "drive.txt:15: cannot read 'classd_outn_min_v ='"),
        # what ngspice echoes after a failed measure
        ("garbled_line", "drive.txt:8: cannot read 'vflip_outn_2_v ='"),
        ("duplicated_line", "drive.txt:4: recycling_charge_2_pc is given twice"),
        ("not_a_number", "recycling_charge_2_pc is '119.05pC', not a number"),
        ("nan", "drive.txt:6: vflip_outp_2_v is nan"),
        ("infinite", "drive.txt:10: classd_charge_2_pc is inf"),
        ("negative_charge", "recycling_charge_2_pc must be positive"),
        ("zero_charge", "classd_charge_2_pc must be positive"),
        ("never_flipped", "never flipped"),
        # 0.178 / 1.8 = 0.0989, just under the floor of a tenth of VDD
        ("flipped_below_floor", "never flipped"),
    ],
)
def test_bad_measurement_fails(tmp_path, case, message):
    result = post_case(case, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert "pass" not in read_figures(result.stdout)


def test_missing_measurement_file_fails(tmp_path):
    # the deck died before it wrote drive.txt
    result = post(tmp_path)
    assert result.returncode == 1
    assert "drive.txt: cannot read" in result.stderr
    assert "pass" not in read_figures(result.stdout)


def test_vflip_just_above_the_floor_is_judged(tmp_path):
    # 0.181 / 1.8 = 0.1006, so the figures are printed and fail the row
    result = post_case("flipped_above_floor", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["vflip_ratio"] == pytest.approx(0.181 / 1.8, rel=1e-4)
    assert figures["pass"] == 0


def test_missing_limits_row_fails(tmp_path):
    # the locked limits without their charge_ratio row
    blocks = LIMITS.read_text().split("[[spec]]")
    kept = [block for block in blocks if 'name = "charge_ratio"' not in block]
    assert len(kept) == len(blocks) - 1
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]".join(kept))

    result = post_case("just_inside", tmp_path, "--limits", str(limits))
    assert result.returncode == 1
    assert "no row charge_ratio" in result.stderr
    assert "pass" not in read_figures(result.stdout)
