import math

import pytest

from bench_runner import BENCHES, ROOT, run_bench

CASES = ROOT / "tests" / "cases" / "nonoverlap"
DELAY = BENCHES / "nonoverlap_cell_delay.sp"
STATIC = BENCHES / "nonoverlap_cell_static.sp"
EDGE_NS = 0.1  # IN ramps in the delay deck
OUTPUT_NS = 1.0 * 0.15 * math.log(2)  # stand-in output, 1 kohm into 100 fF and the 50 fF load


@pytest.fixture(scope="module")
def delay(tmp_path_factory):
    runs = {}

    def run(case, temp=27):
        if (case, temp) not in runs:
            folder = tmp_path_factory.mktemp(f"{case}_{temp}".replace("-", "minus"))
            runs[case, temp] = run_bench(DELAY, CASES / f"{case}.spice", folder, temp=temp)
        return runs[case, temp]

    return run


def slow_node_ns(resistance_kohm, capacitance_ff=100):
    # After the IN ramp the slow node is 1 - a exp(-t/tau) with
    # a = (tau/ramp)(exp(ramp/tau) - 1), so it reaches half VDD at tau ln(2a).
    # IN crosses half VDD half way up its ramp.
    tau = resistance_kohm * capacitance_ff * 1e-3
    spread = tau / EDGE_NS * (math.exp(EDGE_NS / tau) - 1)
    return tau * math.log(2 * spread) - EDGE_NS / 2


# DELAYS

def test_delays_by_hand(delay):
    run = delay("ideal")
    assert not run.errors, run.errors

    # 30 kohm and 100 fF, tau = 3 ns, a = 30 (exp(1/30) - 1) = 1.01685,
    # 3 ln(2.0337) - 0.05 = 2.0796 ns to the slow node, then 0.104 ns of output RC
    assert slow_node_ns(30) == pytest.approx(2.0796, abs=1e-4)
    assert run.figures["rising_delay_ns"] == pytest.approx(slow_node_ns(30) + OUTPUT_NS, abs=0.04)

    # IN falling takes the AND down at once, so only the output RC is left
    assert run.figures["falling_delay_ns"] == pytest.approx(OUTPUT_NS, abs=0.005)


def test_rising_delay_just_past_the_ceiling(delay):
    run = delay("slow")
    assert not run.errors, run.errors

    # 49.2 kohm, 3.4104 + 0.104 ns, against the 3.5 ns ceiling
    assert run.figures["rising_delay_ns"] == pytest.approx(slow_node_ns(49.2) + OUTPUT_NS, abs=0.04)
    assert run.figures["rising_delay_ns"] > 3.5


def test_rising_delay_just_past_the_floor(delay):
    run = delay("fast")
    assert not run.errors, run.errors

    # 19.5 kohm, 1.3519 + 0.104 ns, against the 1.5 ns floor
    assert run.figures["rising_delay_ns"] == pytest.approx(slow_node_ns(19.5) + OUTPUT_NS, abs=0.04)
    assert run.figures["rising_delay_ns"] < 1.5


def test_falling_delay_just_past_the_limit(delay):
    run = delay("late_fall")
    assert not run.errors, run.errors

    # 3 kohm into 150 fF, 0.45 ns times ln 2 = 0.312 ns against 0.3 ns
    assert run.figures["falling_delay_ns"] == pytest.approx(3.0 * 0.15 * math.log(2), abs=0.005)
    assert run.figures["falling_delay_ns"] > 0.3


# PULSE REJECTION

def test_pulse_peak_just_past_the_limit(delay):
    clean = delay("ideal")
    leaky = delay("leaky")
    assert not clean.errors and not leaky.errors, clean.errors + leaky.errors

    # the slow node reaches 1 - exp(-1/3) = 28% of VDD in the 1 ns pulse
    assert clean.figures["pulse_peak_pct"] < 0.1

    # 10.5% of IN leaks to OUT through the 0.15 ns output RC
    assert leaky.figures["pulse_peak_pct"] == pytest.approx(10.5, abs=0.05)
    assert leaky.figures["pulse_peak_pct"] > 10


# HOT DERATING

def test_hot_delay_takes_the_card_coefficient_above_room(delay):
    hot = delay("warm", temp=125)
    cold = delay("warm", temp=-40)
    assert not hot.errors and not cold.errors, hot.errors + cold.errors

    # 1 - 2.47e-3 * 98 = 0.75794 at 125 C
    assert hot.figures["hot_delay_ns"] == pytest.approx(0.75794 * hot.figures["rising_delay_ns"], rel=1e-4)
    assert hot.figures["hot_delay_ns"] < 1.3 < hot.figures["rising_delay_ns"]

    # silicon below 27 C is slower than the model, and the figure takes no credit for it
    assert cold.figures["hot_delay_ns"] == pytest.approx(cold.figures["rising_delay_ns"], rel=1e-6)


# HAND CALCULATION

def test_input_port_gives_the_resistor_and_capacitor(delay):
    run = delay("ideal")
    assert not run.errors, run.errors

    # the 3 fF on IN is taken out of the 103 fF that 1 MHz shows
    assert run.figures["resistance_kohm"] == pytest.approx(30, rel=0.005)
    assert run.figures["capacitance_ff"] == pytest.approx(100, rel=0.005)

    # 0.69 * 3 ns + 2 * 0.104 ns = 2.278 ns against 2.208 ns simulated
    assert run.figures["hand_delay_ns"] == pytest.approx(0.69 * 3 + 2 * OUTPUT_NS, abs=0.005)
    assert run.figures["delay_check_pct"] < 5


def test_check_just_past_the_limit(delay):
    run = delay("hidden_delay")
    assert not run.errors, run.errors

    # A 0.5 ns line between the slow node and the threshold puts the
    # simulation 0.5 ns past the same hand figure, 15.9%.
    assert run.figures["rising_delay_ns"] == pytest.approx(delay("ideal").figures["rising_delay_ns"] + 0.5, abs=0.01)
    assert run.figures["delay_check_pct"] > 15


# FAILURES

def test_output_that_never_rises_fails(delay):
    run = delay("stuck_low")
    assert run.errors
    assert "rising_delay_ns" not in run.figures


def test_input_without_its_capacitor_fails(delay):
    # A buffer hides the RC from IN, so the fit divides by a zero conductance.
    run = delay("buffered_input")
    assert run.errors


# STATIC CURRENT

@pytest.mark.parametrize("case", ["static_high", "static_low"])
def test_static_current_takes_the_larger_state(tmp_path, case):
    run = run_bench(STATIC, CASES / f"{case}.spice", tmp_path)
    assert not run.errors, run.errors

    # 10.5 nA in one state and 3 nA in the other, just past 10 nA
    assert sorted((run.figures["static_low_na"], run.figures["static_high_na"])) == pytest.approx([3, 10.5], rel=1e-3)
    assert run.figures["static_current_na"] == pytest.approx(10.5, rel=1e-3)


def test_static_current_without_a_cell_fails(tmp_path):
    run = run_bench(STATIC, CASES / "no_cell.spice", tmp_path)
    assert run.errors
    assert "static_current_na" not in run.figures
