import math

import pytest

from bench_runner import BENCHES, CASES, SCHEMATIC, post_command, read_figures, run_bench, run_post

LEVELS = (0.15, 0.3, 0.5, 0.7, 0.85)  # CAP over VDD, as the resistance deck steps it
RISE_NS = 0.3  # EN edge in the resistance deck
READ_NS = 7.5  # EN ramp start to the resistance reading
ON_NS = 8.3  # EN ramp start to the start of its fall


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runs = {}

    def run(deck, cell):
        if (deck, cell) not in runs:
            folder = tmp_path_factory.mktemp(f"{deck}_{cell}")
            runs[deck, cell] = run_bench(BENCHES / f"flip_switch_{deck}.sp", CASES / f"{cell}.spice", folder)
        return runs[deck, cell]

    return run


def turn_on_ns(delay_ns):
    # From the start of the EN ramp the gate is 1 - a exp(-t/tau) of its final
    # value, with a = (tau/rise)(exp(rise/tau) - 1). The deck reads the final
    # conductance READ_NS after the ramp starts, and the gate crosses 90% of
    # that reading at tau ln(a/(1 - 0.9 g)). EN crosses half VDD half way up the ramp.
    spread = delay_ns / RISE_NS * (math.exp(RISE_NS / delay_ns) - 1)
    reading = 1 - spread * math.exp(-READ_NS / delay_ns)
    return delay_ns * math.log(spread / (1 - 0.9 * reading)) - RISE_NS / 2


def turn_off_ns(delay_ns):
    # EN starts to fall ON_NS after it started to rise, with the gate at g, a
    # little short of its final value. After the falling ramp the gate is
    # (a + g - 1) exp(-t/tau), and it crosses 10% of the reading at
    # tau ln((a + g - 1)/(0.1 reading)).
    spread = delay_ns / RISE_NS * (math.exp(RISE_NS / delay_ns) - 1)
    reading = 1 - spread * math.exp(-READ_NS / delay_ns)
    start = 1 - spread * math.exp(-ON_NS / delay_ns)
    return delay_ns * math.log((spread + start - 1) / (0.1 * reading)) - RISE_NS / 2


# RESISTANCE

def test_resistance_by_hand(bench):
    run = bench("resistance", "resistance_rising")
    assert not run.errors, run.errors

    # The stand-in's conductance is (V(gate)/VDD)/R, and the gate charges
    # through an RC that settles to 1e-4 well before the deck reads it.
    # Worst resistance at CAP 0.85 VDD, 10 + 10 * 0.85 = 18.5 ohm.
    # Slowest gate at CAP 0.15 VDD, 1.2 - 0.4 * 0.15 = 1.14 ns.
    # a = (1.14/0.3)(exp(0.3/1.14) - 1) = 1.1439, reading 1 - 1.1439 exp(-7.5/1.14) = 0.99841,
    # 1.14 ln(1.1439/(1 - 0.89857)) - 0.15 = 2.612 ns.
    assert turn_on_ns(1.14) == pytest.approx(2.612, abs=1e-3)
    assert run.figures["ron_ohm"] == pytest.approx(18.5, rel=1e-3)
    assert run.figures["turn_on_ns"] == pytest.approx(turn_on_ns(1.14), abs=0.005)

    # The gate falls through the same RC after EN falls. g = 1 - 1.1439 exp(-8.3/1.14) = 0.99921,
    # 1.14 ln((1.1439 + 0.99921 - 1)/(0.1 * 0.99841)) - 0.15 = 2.629 ns.
    assert turn_off_ns(1.14) == pytest.approx(2.629, abs=1e-3)
    assert run.figures["turn_off_ns"] == pytest.approx(turn_off_ns(1.14), abs=0.005)

    # half VDD, 10 + 10 * 0.5 = 15 ohm, gate settled at VDD
    assert run.figures["ron_half_ohm"] == pytest.approx(15.0, rel=1e-3)
    # the gate at half VDD has a 1.0 ns delay and reads 1.8 (1 - 1.1662 exp(-7.5)) = 1.7988 V
    spread = 1.0 / RISE_NS * (math.exp(RISE_NS / 1.0) - 1)
    assert run.figures["gate_half_v"] == pytest.approx(1.8 * (1 - spread * math.exp(-READ_NS / 1.0)), abs=1e-4)


def test_resistance_counts_conduction_and_not_coupling(bench):
    run = bench("resistance", "resistance_coupled")
    assert not run.errors, run.errors

    # the rising stand-in with 50 fF from the gate to each side, which put 0.07
    # to 0.09 mA into OUT where a tenth of the on current is 0.05 to 0.09 mA
    assert run.figures["ron_ohm"] == pytest.approx(18.5, rel=1e-3)
    assert run.figures["turn_on_ns"] == pytest.approx(turn_on_ns(1.14), abs=0.005)
    assert run.figures["turn_off_ns"] == pytest.approx(turn_off_ns(1.14), abs=0.005)


# Resistance in ohm and gate delay in ns against CAP over VDD, as in the stand-ins.
LAWS = {
    "resistance_rising": (lambda level: 10 + 10 * level, lambda level: 1.2 - 0.4 * level),
    "resistance_falling": (lambda level: 32.1 - 12 * level, lambda level: 0.7 + 0.5 * level),
}


@pytest.mark.parametrize("cell", LAWS)
def test_resistance_takes_the_worst_level(bench, cell):
    resistance, delay = LAWS[cell]
    run = bench("resistance", cell)
    assert not run.errors, run.errors

    # rising: worst resistance at 0.85, slowest turn-on at 0.15
    # falling: worst resistance at 0.15, slowest turn-on at 0.85
    assert run.figures["ron_ohm"] == pytest.approx(max(map(resistance, LEVELS)), rel=1e-3)
    slowest = max(turn_on_ns(delay(level)) for level in LEVELS)
    assert run.figures["turn_on_ns"] == pytest.approx(slowest, abs=0.005)


def test_use_charge_by_hand(bench):
    run = bench("resistance", "resistance_rising")
    assert not run.errors, run.errors

    # 20 uA times EN's area over VDD, 0.15 + 8 + 0.15 ns, is 0.166 pC
    assert run.figures["use_charge_pc"] == pytest.approx(20e-6 * 8.3e-9 * 1e12, rel=0.01)


def test_resistance_just_past_the_limit(bench):
    run = bench("resistance", "resistance_falling")
    assert not run.errors, run.errors

    # 32.1 - 12 * 0.15 = 30.3 ohm, against the 30 ohm row that signoff judges
    assert run.figures["ron_ohm"] == pytest.approx(30.3, rel=1e-3)
    assert run.figures["ron_ohm"] > 30


# LEAKAGE

@pytest.mark.parametrize("cell", ["leakage_forward", "leakage_reverse"])
def test_leakage_takes_the_worse_direction(bench, cell):
    run = bench("leakage", cell)
    assert not run.errors, run.errors

    # 1.05 nS one way and 0.4 nS the other, with 1 V across: 1.05 nA, just past 1 nA
    assert run.figures["off_leakage_na"] == pytest.approx(1.05, rel=1e-3)


# FAILURES

@pytest.mark.parametrize("cell", ["resistance_never_on", "resistance_off_at_top"])
def test_resistance_without_conduction_fails(bench, cell):
    run = bench("resistance", cell)

    # The deck still echoes ron_ohm after the errors, so only the errors void the run.
    assert run.errors or "ron_ohm" not in run.figures, f"ron_ohm = {run.figures['ron_ohm']} without an error"


def test_stress_without_inner_nodes_fails(bench):
    # The resistance stand-in has no en_bar, boost_top and the rest that the deck writes.
    run = bench("stress", "resistance_rising")
    post = run_post("stress", run.folder)

    assert not list(run.folder.glob("stress_*.dat")) or post.returncode != 0
    assert "stress_max_v" not in read_figures(post.stdout)


# HANDOVER
# The stand-in switch's gate follows EN through 0.2 ns. It falls to a tenth
# 0.2 ln 10 = 0.4605 ns after EN falls and rises to a tenth 0.2 ln(1/0.9) =
# 0.0211 ns after EN rises. B's phase rises 1 ns before A's falls, so the gap
# is the stand-in delay t - 1 - 0.4605 + 0.0211 ns. The deck runs A at 0.308
# and B at 0.463 of VDD, then the other way round.

HANDOVER = BENCHES / "flip_switch_handover.sp"
HANDOVER_CASES = CASES.parent / "handover"


def handover_gap_ns(delay_ns):
    return delay_ns - 1 - 0.2 * math.log(10) + 0.2 * math.log(1 / 0.9)


# The coupled stand-in adds 50 fF from the gate to each side, which put up to
# 0.43 mA into OUT where a tenth of the on current is 0.1 mA.
@pytest.mark.parametrize("cell", ["clear", "coupled"])
def test_handover_by_hand(tmp_path, cell):
    run = run_bench(HANDOVER, HANDOVER_CASES / f"{cell}.spice", tmp_path)
    assert not run.errors, run.errors

    assert run.figures["turn_off_ns"] == pytest.approx(0.2 * math.log(10), abs=0.005)
    assert run.figures["turn_on_ns"] == pytest.approx(1.5 + 0.2 * math.log(1 / 0.9), abs=0.005)
    assert run.figures["handover_gap_ns"] == pytest.approx(handover_gap_ns(1.5), abs=0.005)
    assert run.figures["hot_handover_gap_ns"] == pytest.approx(run.figures["handover_gap_ns"], abs=1e-6)


# Gate time constant in ns against CAP over VDD, as in the stand-ins.
GATE_LAWS = {
    "delay_rises_with_level": lambda level: 0.2 * (1 + 3 * (level - 0.4)),
    "delay_falls_with_level": lambda level: 0.2 * (1 - 3 * (level - 0.4)),
}
PAIRS = ((0.308, 0.463), (0.463, 0.308))


def pair_gap_ns(tau_off, tau_on):
    return 1.5 - 1 - tau_off * math.log(10) + tau_on * math.log(1 / 0.9)


# rises: pair 2 is worst, 0.5 - 0.2378 ln 10 + 0.1448 ln(1/0.9) = -0.032 ns
# falls: pair 1 is worst, 0.5 - 0.2552 ln 10 + 0.1622 ln(1/0.9) = -0.071 ns
@pytest.mark.parametrize("cell, worst", [("delay_rises_with_level", 2), ("delay_falls_with_level", 1)])
def test_handover_takes_the_worst_pair(tmp_path, cell, worst):
    tau = GATE_LAWS[cell]
    gaps = [pair_gap_ns(tau(off), tau(on)) for off, on in PAIRS]
    assert gaps.index(min(gaps)) + 1 == worst

    run = run_bench(HANDOVER, HANDOVER_CASES / f"{cell}.spice", tmp_path)
    assert not run.errors, run.errors

    off, on = PAIRS[worst - 1]
    assert run.figures["handover_pair"] == worst
    assert run.figures["hot_handover_gap_ns"] == pytest.approx(min(gaps), abs=0.005)
    assert run.figures["turn_off_ns"] == pytest.approx(tau(off) * math.log(10), abs=0.005)
    assert run.figures["turn_on_ns"] == pytest.approx(1.5 + tau(on) * math.log(1 / 0.9), abs=0.005)
    assert run.figures["hot_handover_gap_ns"] < 0


def test_handover_just_past_the_limit(tmp_path):
    run = run_bench(HANDOVER, HANDOVER_CASES / "overlap.spice", tmp_path)
    assert not run.errors, run.errors

    # a 1.4 ns delay leaves -0.039 ns against the 0 ns floor
    assert run.figures["handover_gap_ns"] == pytest.approx(handover_gap_ns(1.4), abs=0.005)
    assert run.figures["hot_handover_gap_ns"] < 0


def test_handover_derates_the_delay_when_hot(tmp_path):
    run = run_bench(HANDOVER, HANDOVER_CASES / "clear.spice", tmp_path, temp=125)
    assert not run.errors, run.errors

    # silicon at 125 C takes 1 - 0.75794 of the 1.5 ns delay away
    hot = handover_gap_ns(1.5) - (1 - 0.75794) * 1.5
    assert run.figures["hot_handover_gap_ns"] == pytest.approx(hot, abs=0.005)
    assert run.figures["hot_handover_gap_ns"] < 0 < run.figures["handover_gap_ns"]


HANDOVER_FIGURES = ("handover_pair", "turn_off_ns", "turn_on_ns", "handover_gap_ns", "hot_handover_gap_ns")


# on_below_level has one dead switch in each pair beside the coupling,
# slow_off_below_level a switch that never lets go in the first pair only,
# and no_nonoverlap_cell no driver at all.
@pytest.mark.parametrize("cell", ["never_on", "on_below_level", "slow_off_below_level", "no_nonoverlap_cell"])
def test_handover_without_a_measurement_fails(tmp_path, cell):
    run = run_bench(HANDOVER, HANDOVER_CASES / f"{cell}.spice", tmp_path)
    assert run.errors
    assert not set(HANDOVER_FIGURES) & set(run.figures), run.figures


# KIT MODELS

def test_xhigh_po_model_ignores_temperature(tmp_path):
    run = run_bench(BENCHES / "xhigh_po_temperature.sp", None, tmp_path)
    assert not run.errors, run.errors
    figures = run.figures

    # the temperature reaches the models
    assert figures["nfet_hot_ua"] > 1.2 * figures["nfet_cold_ua"]

    # 15 squares at about 2.56 kohm each, as the plan's delay figures assume
    assert figures["resistance_room_ohm"] == pytest.approx(15 * 2560, rel=0.02)

    # The card's tc1 of -2.47e-3/K would take 24% off at 125 C. The model moves
    # under 1%, so the non-overlap time is derated by hand, and a kit update that
    # adds the coefficient must also remove that derating.
    for corner in ("cold", "hot"):
        assert figures[f"resistance_{corner}_ohm"] == pytest.approx(figures["resistance_room_ohm"], rel=0.01)


# SCHEMATIC

def test_stress_on_the_schematic(tmp_path):
    run = run_bench(BENCHES / "flip_switch_stress.sp", SCHEMATIC, tmp_path, temp=27, vdd=1.98)
    assert not run.errors, run.errors
    assert run.figures["stress_cases"] == 9
    written = sorted(path.name for path in tmp_path.glob("stress_*.dat"))
    assert written == sorted(f"stress_{case}.dat" for case in range(1, 10))

    # the row counts a voltage held for 0.5 ns
    assert "--hold 0.5e-9" in post_command("stress")
    post = run_post("stress", tmp_path)
    assert post.returncode == 0, post.stderr
    figures = read_figures(post.stdout)

    # An idle inverter holds VDD across its off device, so the held figure is at least VDD.
    assert 1.98 <= figures["stress_max_v"] <= figures["stress_peak_v"]
