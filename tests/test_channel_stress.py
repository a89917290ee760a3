import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench_runner import BENCHES, ROOT, post_command, read_figures, run_bench, run_command
from spud.bench import drive_parameters
from spud.cli import spice_value
from spud.raw import read_waveform

STRESS_DECK = BENCHES / "adiabatic_channel_stress.sp"
STOP_DECK = BENCHES / "adiabatic_channel_stop_into_idle.sp"
STAND_IN = ROOT / "tests" / "cases" / "drive" / "ideal.spice"
CELLS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in ("nonoverlap_cell", "flip_switch", "adiabatic_channel")]
VDD = 1.8  # every stand-in run
SHORT_RULE = 10e-6  # the stop sequence holds the short state at least this long
STRESS_LIMIT = 1.98
HIGH = 0.9 * VDD
LOW = 0.01
PHASES = ("ph", "pl", "nh", "nl", "s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n")
DRIVE_PHASES = tuple(phase for phase in PHASES if phase not in ("pl", "nl"))


# The drive timing as spud bench writes it, and the deck's own instants
def bench_parameters():
    values = drive_parameters(ROOT / "spec" / "channel.toml", ROOT / "design" / "sizing.toml")
    text = (BENCHES / "adiabatic_channel_sequencer.spice").read_text()
    for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)\s", text):
        if not value.startswith("{"):
            values[name] = spice_value(value)
    return values


TIMING = bench_parameters()


# STAND-IN RUNS
# The ideal-switch channel of the drive tests shows the deck's sequencing in
# a few seconds. It has only the ports and the capacitor tops of the nets
# that the deck saves.

@pytest.fixture(scope="module")
def sequenced(tmp_path_factory):
    folders = {deck: tmp_path_factory.mktemp(deck.stem) for deck in (STRESS_DECK, STOP_DECK)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(folders, pool.map(lambda deck: run_bench(deck, STAND_IN, folders[deck], vdd=VDD), folders)))
    for run in runs.values():
        assert not run.errors, run.errors
    return {deck.stem: folders[deck] for deck in folders}


def waveform(folder, name):
    wave = read_waveform(str(folder / name))
    columns = {net: wave.column(net) for net in ("vdd", "outp", "outn", *PHASES)}
    missing = [net for net, column in columns.items() if column is None]
    assert not missing, f"{name} lacks {missing}"
    return wave, wave.data[:, 0], columns


def first(time, condition):
    assert condition.any()
    return time[np.argmax(condition)]


def last(time, condition):
    assert condition.any()
    return time[len(condition) - 1 - np.argmax(condition[::-1])]


def any_high(columns, phases):
    return np.any([columns[phase] > HIGH for phase in phases], axis=0)


def any_above_low(columns, phases):
    return np.any([columns[phase] > LOW for phase in phases], axis=0)


# COLD START

def test_cold_start_drives_only_once_powered(sequenced):
    wave, time, columns = waveform(sequenced["adiabatic_channel_stress"], "stress_start.raw")

    # VDD ramps from zero, and every phase stays low until it has settled.
    assert time[0] < 1e-10 and columns["vdd"][0] < 1e-3
    powered = first(time, columns["vdd"] > 0.999 * VDD)
    assert powered == pytest.approx(TIMING["ramp"], rel=0.01)
    driven = first(time, any_above_low(columns, PHASES))
    assert driven > powered + 0.5 * TIMING["idle_time"]

    # The capacitors are empty when the drive starts, and two periods follow.
    at_start = np.searchsorted(time, driven)
    for number in range(1, 5):
        assert abs(wave.column(f"xdut.top_{number}")[at_start]) < LOW
    rises = np.flatnonzero(np.diff((columns["ph"] > VDD / 2).astype(int)) == 1)
    assert len(rises) == 2


# STOP SEQUENCE

def test_stop_sequence_holds_the_short_state(sequenced):
    _, time, columns = waveform(sequenced["adiabatic_channel_stress"], "stress_stop.raw")

    # The drive ends with a discharge staircase, S1 to S4 of one side in turn.
    stopped = last(time, any_high(columns, DRIVE_PHASES))
    side = "p" if last(time, columns["s4p"] > HIGH) > last(time, columns["s4n"] > HIGH) else "n"
    steps = [last(time, columns[f"s{number}{side}"] > HIGH) for number in range(1, 5)]
    assert steps == sorted(steps) and steps[-1] == stopped
    assert steps[-1] - steps[0] == pytest.approx(3 * TIMING["step"], rel=0.05)

    # PL and NL then hold both outputs at VSS for the rule's time before any
    # phase lets go, with every other phase low.
    released = first(time, (time > stopped) & ((columns["pl"] < HIGH) | (columns["nl"] < HIGH)))
    assert released - stopped >= SHORT_RULE
    short = (time > stopped + 1e-9) & (time < released)
    assert not any_above_low(columns, DRIVE_PHASES)[short].any()
    held = (time > stopped + 1e-6) & (time < released)
    assert np.all(np.abs(columns["outp"][held]) < 0.05) and np.all(np.abs(columns["outn"][held]) < 0.05)

    # Every phase is low from then on, and VDD falls only afterwards, to zero.
    after = time > released + 1e-9
    assert not any_above_low(columns, PHASES)[after].any()
    falling = first(time, (time > released) & (columns["vdd"] < 0.999 * VDD))
    assert falling - released == pytest.approx(TIMING["idle_time"], rel=0.01)
    assert columns["vdd"][-1] == pytest.approx(0, abs=1e-6)


def test_stress_run_records_from_the_steady_period(sequenced):
    # ngspice saves from its first time point at or after the start of the record.
    _, time, _ = waveform(sequenced["adiabatic_channel_stress"], "stress_stop.raw")
    record = TIMING["start"] + TIMING["period"] - 4.5 * TIMING["step"]
    assert record <= time[0] < record + 2e-9


# CLASS-D MODE

def test_classd_run_switches_the_diagonals(sequenced):
    _, time, columns = waveform(sequenced["adiabatic_channel_stress"], "stress_classd.raw")

    # The record starts just before the first NH rise and holds four edges of
    # the H-bridge, two of each diagonal.
    # The raw file keeps ten digits of time.
    record = TIMING["period"] / 2 - 10e-9
    assert record - 1e-12 <= time[0] < record + 2e-9
    for phase in ("ph", "nh"):
        rises = np.flatnonzero(np.diff((columns[phase] > VDD / 2).astype(int)) == 1)
        assert len(rises) == 2

    # PH goes with NL and NH with PL, the two pairs never overlap, no flip
    # phase rises and VDD stays up.
    assert np.array_equal(columns["ph"] > VDD / 2, columns["nl"] > VDD / 2)
    assert np.array_equal(columns["nh"] > VDD / 2, columns["pl"] > VDD / 2)
    assert not ((columns["ph"] > LOW) & (columns["pl"] > LOW)).any()
    flips = tuple(phase for phase in DRIVE_PHASES if phase.startswith("s"))
    assert not any_above_low(columns, flips).any()
    assert columns["vdd"].min() == pytest.approx(VDD, abs=1e-6)


# STOP INTO IDLE

def test_stop_into_idle_skips_the_short_state(sequenced):
    _, time, columns = waveform(sequenced["adiabatic_channel_stop_into_idle"], "stress_stop_into_idle.raw")

    # PH is the last phase high, S1P never rises for its discharge step, and
    # nothing is driven after PH falls.
    stopped = last(time, any_high(columns, PHASES))
    assert last(time, columns["ph"] > HIGH) == stopped
    assert not (columns["s1p"] > LOW)[time > stopped - TIMING["step"]].any()
    assert not any_above_low(columns, PHASES)[time > stopped + 1e-9].any()

    # VDD stays up through the run.
    assert columns["vdd"].min() == pytest.approx(VDD, abs=1e-6)


# OVERSTRESS SEEN
# Case 1 of the second design review: a stop straight into idle at 1.98 V
# leaves CS to drive a floating output at least 0.3 V past a rail, which an
# off low side then holds. The stress measurement of the channel's
# configuration must see it at ff_low, -40 C, after the stop. The recorded
# steady period before it reaches about 2.16 V on its own.

PREDICTED_EXCURSION = 0.3


def worst_time(stdout, figure):
    match = re.search(rf"^\* stress_{figure}:.* at time (\S+) s$", stdout, re.M)
    assert match, f"no source line for {figure}"
    return float(match[1])


def test_stop_into_idle_overstresses_the_channel(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in CELLS))
    run = run_bench(STOP_DECK, cells, tmp_path, temp=-40, vdd=1.98, process="ff", rc="low", timeout=1800)
    assert not run.errors, run.errors

    # The configuration's stress measurement, on this deck's file
    command = post_command("stress", "adiabatic_channel")
    files = "$SIGNOFF_DIR/stress_start.raw $SIGNOFF_DIR/stress_stop.raw $SIGNOFF_DIR/stress_classd.raw"
    assert files in command
    result = run_command(command.replace(files, "$SIGNOFF_DIR/stress_stop_into_idle.raw"), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)

    # The worst comes after the stop, from an output past a rail.
    stop = TIMING["start"] + TIMING["period"] + TIMING["plateau"] - TIMING["overlap"] - TIMING["edge"]
    assert figures["stress_max_v"] > STRESS_LIMIT + PREDICTED_EXCURSION
    assert worst_time(result.stdout, "max_v") > stop
    wave = read_waveform(str(tmp_path / "stress_stop_into_idle.raw"))
    after = wave.data[:, 0] > stop
    outputs = np.concatenate([wave.column(net)[after] for net in ("outp", "outn")])
    assert outputs.max() > STRESS_LIMIT + PREDICTED_EXCURSION or outputs.min() < -PREDICTED_EXCURSION
