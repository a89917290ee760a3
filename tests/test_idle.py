import math
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from bench_runner import BENCHES, ROOT, run_bench

CASES = ROOT / "tests" / "cases" / "idle"
DECK = BENCHES / "adiabatic_channel_idle.sp"
LIMITS = ROOT / "signoff" / "adiabatic_channel.limits.toml"
CONFIGURATION = ROOT / "signoff" / "adiabatic_channel.toml"
FIGURES = ("leakage_ua", "op_leakage_ua", "op_error_pct")
VDD = 1.8  # every stand-in run but those at the high supply
OP_CHECK = next(
    row for row in tomllib.loads(CONFIGURATION.read_text())["spec"] if row["name"] == "idle_op_check"
)
RUNS = {
    "resistor": ("resistor", VDD),
    "resistor_high_supply": ("resistor", 1.98),
    "above_limit": ("above_limit", VDD),
    "inside_limit": ("inside_limit", VDD),
    "charging": ("charging", VDD),
    "rising": ("rising", VDD),
    "op_error_inside_limit": ("op_error_inside_limit", OP_CHECK["at"]["vdd"]),
    "op_error_above_limit": ("op_error_above_limit", OP_CHECK["at"]["vdd"]),
    "missing_subcircuit": ("missing_subcircuit", VDD),
    "shorted_supply": ("shorted_supply", VDD),
}
LEAKAGE_MAX = next(
    row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "idle_leakage"
)


def window_share():
    # mean of exp(-t/tau) over the deck's window from 10 to 20 us, tau = 20 us
    return 20 / 10 * (math.exp(-10 / 20) - math.exp(-20 / 20))


# Each run spends most of its 6 s loading the kit's models, so the stand-ins
# run four at a time.
@pytest.fixture(scope="module")
def idle(tmp_path_factory):
    def run(name):
        case, vdd = RUNS[name]
        return run_bench(DECK, CASES / f"{case}.spice", tmp_path_factory.mktemp(name), temp=27, vdd=vdd)

    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = dict(zip(RUNS, pool.map(run, RUNS)))
    return runs.__getitem__


def clean(run):
    assert not run.errors, run.errors
    return run.figures


# HAND CALCULATION

@pytest.mark.parametrize("name, vdd", [("resistor", 1.8), ("resistor_high_supply", 1.98)])
def test_resistor_by_hand(idle, name, vdd):
    figures = clean(idle(name))

    # 1.8 V / 3.6 Mohm = 0.5 uA and 1.98 V / 3.6 Mohm = 0.55 uA. The stand-in
    # would add 1.8 uA for any phase input left high.
    assert figures["leakage_ua"] == pytest.approx(vdd / 3.6, rel=1e-4)
    assert figures["op_leakage_ua"] == pytest.approx(vdd / 3.6, rel=1e-4)
    assert figures["op_error_pct"] < 1e-3


# LIMIT

def test_leakage_just_past_the_limit(idle):
    figures = clean(idle("above_limit"))

    # 1.8 V / 1.782 Mohm = 1.0101 uA
    assert figures["leakage_ua"] == pytest.approx(1.8 / 1.782, rel=1e-4)
    assert figures["leakage_ua"] > LEAKAGE_MAX


def test_leakage_just_inside_the_limit(idle):
    figures = clean(idle("inside_limit"))

    # 1.8 V / 1.818 Mohm = 0.9901 uA
    assert figures["leakage_ua"] == pytest.approx(1.8 / 1.818, rel=1e-4)
    assert figures["leakage_ua"] < LEAKAGE_MAX


# AGAINST THE OPERATING POINT
# Both stand-ins draw 0.5 uA at the operating point. From rest, a 10 pF
# capacitor still charging through 2 Mohm adds 0.9 uA times the window's share
# of its exponential, 0.4774 of it, and a current rising through 72 H and
# 3.6 Mohm lacks that share of its 0.5 uA.

@pytest.mark.parametrize(
    "name, transient",
    [
        ("charging", 0.5 + 0.9 * window_share()),
        ("rising", 0.5 * (1 - window_share())),
    ],
)
def test_op_error_is_a_magnitude_both_ways(idle, name, transient):
    figures = clean(idle(name))

    assert window_share() == pytest.approx(0.4773, abs=1e-4)
    assert figures["op_leakage_ua"] == pytest.approx(0.5, rel=1e-4)
    assert figures["leakage_ua"] == pytest.approx(transient, rel=1e-4)
    # 85.91% above and 47.73% below
    assert figures["op_error_pct"] == pytest.approx(100 * abs(transient - 0.5) / 0.5, rel=1e-4)
    assert figures["op_error_pct"] > 0


# OPERATING POINT LIMIT
# Both stand-ins run at the row's supply and keep the slow capacitor of
# charging.spice beside a leak resistor R. The capacitor adds VDD / 2 Mohm
# times the window's share to the VDD / R of the operating point, so the error
# is R / 2 Mohm times the share at any supply.

def op_error(leak_mohm):
    return 100 * leak_mohm / 2 * window_share()


@pytest.mark.parametrize("name, leak_mohm", [("op_error_inside_limit", 0.415), ("op_error_above_limit", 0.423)])
def test_op_error_by_hand(idle, name, leak_mohm):
    figures = clean(idle(name))
    vdd = OP_CHECK["at"]["vdd"]

    assert figures["op_leakage_ua"] == pytest.approx(vdd / leak_mohm, rel=1e-4)
    assert figures["leakage_ua"] == pytest.approx(vdd / leak_mohm + vdd / 2 * window_share(), rel=1e-4)
    # 0.2075 * 47.73% = 9.904% and 0.2115 * 47.73% = 10.095%
    assert figures["op_error_pct"] == pytest.approx(op_error(leak_mohm), abs=1e-3)


def test_op_error_just_inside_the_limit(idle):
    figures = clean(idle("op_error_inside_limit"))

    assert op_error(0.415) == pytest.approx(9.904, abs=1e-3)
    assert figures["op_error_pct"] < OP_CHECK["max"]


def test_op_error_just_past_the_limit(idle):
    figures = clean(idle("op_error_above_limit"))

    assert op_error(0.423) == pytest.approx(10.095, abs=1e-3)
    assert figures["op_error_pct"] > OP_CHECK["max"]


# FAILURES

def test_missing_subcircuit_gives_no_figure(idle):
    run = idle("missing_subcircuit")

    assert run.errors
    for figure in FIGURES:
        assert figure not in run.figures, run.figures


def test_failed_operating_point_leaves_its_figures_out(idle):
    run = idle("shorted_supply")

    # The inductor shorts the supply at the operating point. From rest its
    # current ramps at 1.8 uA/us, 27 uA on average over the window, beside
    # the 0.5 uA of the resistor.
    assert any("operating point" in error for error in run.errors), run.errors
    assert "op_leakage_ua" not in run.figures
    assert "op_error_pct" not in run.figures
    assert run.figures["leakage_ua"] == pytest.approx(0.5 + 1.8 * 15, rel=1e-4)
