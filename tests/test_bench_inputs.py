import math
import re
import shlex
import shutil
import tomllib

import pytest

from spud.bench import CHANNEL_CELLS, LEAD, bvd_state_at, drive_parameters, write_drive_include
from spud.cli import main
from spud.models import bvd_state, channel_model
from spud.spec import SpecError, drawn_flip_capacitances, flip_capacitor_units, mim_unit_capacitance
from spud.stress import parse_held_outputs, parse_ports, probe_nets
from spud.views import ViewError, load_sizing, write_views
from test_models import ROOT, SPEC

SIZING = ROOT / "design/sizing.toml"
NETLISTS = ROOT / "build/netlist"

CHANNEL = """[adiabatic_channel]
flip_capacitor_1_pf = {c1}
flip_capacitor_2_pf = 40.0
flip_capacitor_3_pf = 40.0
flip_capacitor_4_pf = 40.0
flip_capacitor_unit_um = {side}
step_time_ns = 12.0
"""


def sizing(tmp_path, c1=40.0, side=30.0):
    path = tmp_path / "sizing.toml"
    path.write_text(CHANNEL.format(c1=c1, side=side))
    return path


# CAPACITOR UNITS

def test_unit_capacitance_by_hand():
    # 2 fF/um2 over 900 um2 and 0.19 fF/um over 120 um
    assert mim_unit_capacitance(30) == pytest.approx(1800e-15 + 22.8e-15, rel=1e-9)


def test_units_round_to_the_nearest(tmp_path):
    # 40 / 1.8228 = 21.94 units, and 41 / 1.8228 = 22.49
    path = sizing(tmp_path, c1=41.0)
    assert flip_capacitor_units(path, load_sizing(path)) == {1: 22, 2: 22, 3: 22, 4: 22}

    # 42 / 1.8228 = 23.04
    path = sizing(tmp_path, c1=42.0)
    assert flip_capacitor_units(path, load_sizing(path))[1] == 23


def test_drawn_capacitance_is_whole_units(tmp_path):
    path = sizing(tmp_path)
    drawn = drawn_flip_capacitances(path, load_sizing(path), 4)
    assert drawn == pytest.approx([22 * 1.8228e-12] * 4, rel=1e-9)


def test_capacitor_under_half_a_unit_fails(tmp_path):
    # 0.9 pF is 0.49 of a 1.8228 pF unit
    path = sizing(tmp_path, c1=0.9)
    with pytest.raises(SpecError, match="less than half of one 30 um unit"):
        flip_capacitor_units(path, load_sizing(path))


def test_missing_unit_side_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(CHANNEL.format(c1=40.0, side=30.0).replace("flip_capacitor_unit_um = 30.0\n", ""))
    with pytest.raises(SpecError, match="flip_capacitor_unit_um is missing"):
        flip_capacitor_units(path, load_sizing(path))


def test_channel_netlist_takes_the_unit_count(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "design/sizing.toml").write_text(CHANNEL.format(c1=42.0, side=30.0))
    (tmp_path / "netlist/adiabatic_channel.spice").write_text(
        "XC TOP VSS sky130_fd_pr__cap_mim_m3_1 w=${flip_capacitor_unit_um} l=${flip_capacitor_unit_um} m=${flip_capacitor_1_units}\n"
    )
    write_views(tmp_path)
    assert "w=30 l=30 m=23" in (tmp_path / "build/netlist/adiabatic_channel.spice").read_text()


def test_channel_netlist_without_unit_side_fails(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "netlist").mkdir()
    (tmp_path / "design/sizing.toml").write_text(CHANNEL.format(c1=40.0, side=30.0).replace("flip_capacitor_unit_um = 30.0\n", ""))
    (tmp_path / "netlist/adiabatic_channel.spice").write_text("* empty\n")
    with pytest.raises(ViewError, match="flip_capacitor_unit_um is missing"):
        write_views(tmp_path)


# BVD STATE AT AN INSTANT

@pytest.mark.parametrize("mode", ["recycling", "classd"])
def test_state_at_zero_is_the_plateau_state(mode):
    model = channel_model(SPEC, [40e-12] * 4, 1.0, 12e-9)
    waveform = getattr(model, mode)
    shifted = bvd_state_at(waveform, SPEC.load, SPEC.frequency_hz, 1.0, 0.0)
    assert shifted == pytest.approx(bvd_state(waveform, SPEC.load, SPEC.frequency_hz, 1.0), rel=1e-12)


@pytest.mark.parametrize("mode", ["recycling", "classd"])
def test_state_half_a_period_later_is_negated(mode):
    # OUTP and OUTN swap every half period, so the motional state changes sign
    model = channel_model(SPEC, [40e-12] * 4, 1.0, 12e-9)
    waveform = getattr(model, mode)
    start = bvd_state_at(waveform, SPEC.load, SPEC.frequency_hz, 1.0, 0.0)
    half = bvd_state_at(waveform, SPEC.load, SPEC.frequency_hz, 1.0, waveform.period / 2)
    assert half[0] == pytest.approx(-start[0], rel=1e-9)
    assert half[1] == pytest.approx(-start[1], rel=1e-9)


def test_state_a_quarter_period_later_by_hand():
    # At series resonance the class-D fundamental current is (4/pi) VDD / R
    # sin(wt), so a quarter period after PH rises it is at its peak and CS
    # passes through zero.
    model = channel_model(SPEC, [40e-12] * 4, 1.0, 12e-9)
    current, cs_voltage = bvd_state_at(model.classd, SPEC.load, SPEC.frequency_hz, 1.0, model.classd.period / 4)
    amplitude = 4 / math.pi / SPEC.load.r_ohm
    assert current == pytest.approx(amplitude, rel=0.02)
    assert abs(cs_voltage) < 0.02 * amplitude / (2 * math.pi * SPEC.frequency_hz * SPEC.load.cs_f)


# DRIVE INCLUDE

def test_drive_parameters_of_the_project():
    parameters = drive_parameters(ROOT / "spec/channel.toml", SIZING)
    period = 1 / 850e3
    assert parameters["period"] == pytest.approx(period, rel=1e-12)
    assert parameters["plateau"] == pytest.approx(period / 2 - 9 * 12e-9, rel=1e-12)
    assert parameters["start"] == pytest.approx(LEAD + 4 * 12e-9, rel=1e-12)
    assert parameters["load_cp"] == SPEC.load.cp_f

    # The run starts start seconds before plateau +, so its state is the
    # plateau state moved that far back.
    model = channel_model(SPEC, drawn_flip_capacitances(SIZING, load_sizing(SIZING), 4), 1.0, 12e-9)
    state = bvd_state_at(model.recycling, SPEC.load, SPEC.frequency_hz, 1.0, period - parameters["start"])
    assert (parameters["ls_current_recycling"], parameters["cs_voltage_recycling"]) == pytest.approx(state, rel=1e-12)

    # x = 40.1 / 40 on every capacitor, so the levels are a hair over 2/3 to 1/6
    levels = [parameters[f"charged_{index}"] for index in range(1, 5)]
    assert levels == pytest.approx([2 / 3, 1 / 2, 1 / 3, 1 / 6], abs=1e-3)
    assert levels == sorted(levels, reverse=True)


def test_include_is_ngspice_parameters(tmp_path):
    output = write_drive_include(tmp_path / "bench/channel_drive.spice", ROOT / "spec/channel.toml", SIZING)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by spud bench from ")
    parameters = [line for line in lines if not line.startswith("*")]
    assert all(line.startswith(".param ") for line in parameters)
    assert len(parameters) == len(drive_parameters(ROOT / "spec/channel.toml", SIZING))


def bench_command(tmp_path, spec=ROOT / "spec/channel.toml", sizing_path=SIZING, netlists=NETLISTS):
    return ["bench", "--spec", str(spec), "--sizing", str(sizing_path), "--output", str(tmp_path / "out.spice"),
            "--netlists", str(netlists), "--probes", str(tmp_path / "probes.spice")]


def test_bench_command(capsys, tmp_path):
    code = main(bench_command(tmp_path))
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert (tmp_path / "out.spice").is_file()
    assert (tmp_path / "probes.spice").is_file()


def test_bench_command_with_a_bad_sizing_fails(capsys, tmp_path):
    path = sizing(tmp_path, c1=-40.0)
    code = main(bench_command(tmp_path, sizing_path=path))
    captured = capsys.readouterr()
    assert code == 1
    assert "must be positive" in captured.err
    assert not (tmp_path / "out.spice").exists()


def test_bench_command_without_a_spec_fails(capsys, tmp_path):
    code = main(bench_command(tmp_path, spec=tmp_path / "absent.toml"))
    captured = capsys.readouterr()
    assert code == 1
    assert "cannot read" in captured.err


# STRESS PROBES
# The stress decks save the nets of the probe file and nothing else, so it
# must name every net that the configuration's stress measurement reads.

def stress_measurement():
    config = tomllib.loads((ROOT / "signoff/adiabatic_channel.toml").read_text())
    words = shlex.split(next(entry["post"] for entry in config["bench"] if entry["name"] == "stress"))
    values = lambda flag: [words[index + 1] for index, word in enumerate(words) if word == flag]
    return {
        "port_map": parse_ports(values("--port")),
        "held_outputs": parse_held_outputs(values("--held-output")),
        "supply": values("--supply")[0],
        "instance": values("--instance")[0],
    }


def saved_nets(path):
    return sorted(re.findall(r"v\((\S+?)\)", path.read_text()))


def test_probes_hold_what_the_stress_measurement_reads(capsys, tmp_path):
    assert main(bench_command(tmp_path)) == 0, capsys.readouterr().err
    wanted = stress_measurement()
    netlists = [str(NETLISTS / f"{cell}.spice") for cell in CHANNEL_CELLS]
    nets = probe_nets(netlists, "adiabatic_channel", wanted["instance"], wanted["port_map"],
                      held_outputs=wanted["held_outputs"], supply=wanted["supply"])
    assert saved_nets(tmp_path / "probes.spice") == nets
    assert "xdut.xs1p.gate" in nets and "xdut.xlate_ph.delayed" in nets and "pl" in nets


def copied_netlists(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    for cell in CHANNEL_CELLS:
        shutil.copy(NETLISTS / f"{cell}.spice", folder)
    return folder


def test_probes_without_a_netlist_fail(capsys, tmp_path):
    folder = copied_netlists(tmp_path)
    (folder / "flip_switch.spice").unlink()
    assert main(bench_command(tmp_path, netlists=folder)) == 1
    assert "flip_switch.spice: netlist file missing" in capsys.readouterr().err
    assert not (tmp_path / "probes.spice").exists()


@pytest.mark.parametrize("old, new, message", [
    ("S4P S1N", "S1N", "adiabatic_channel has 15 ports, the stress decks connect 16"),
    (".subckt adiabatic_channel ", ".subckt other_channel ", "subcircuit adiabatic_channel not found"),
])
def test_probes_of_a_changed_channel_fail(capsys, tmp_path, old, new, message):
    folder = copied_netlists(tmp_path)
    channel = folder / "adiabatic_channel.spice"
    channel.write_text(channel.read_text().replace(old, new, 1))
    assert main(bench_command(tmp_path, netlists=folder)) == 1
    assert message in capsys.readouterr().err
