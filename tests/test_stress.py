import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spud.raw import RawError, read_waveform
from spud.stress import StressError, main, measure, probe_nets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"
SINGLE_PORTS = {"D": "d", "G": "g", "S": "s", "B": "b"}
FIGURE_LINE = re.compile(r"(\S+) = (-?\d+\.\d{3})")


def arguments(netlist, subckt, ports, files, prefix="stress", instance="x1"):
    netlists = netlist if isinstance(netlist, list) else [netlist]
    argv = ["--subckt", subckt, "--instance", instance, "--prefix", prefix]
    for name in netlists:
        argv += ["--netlist", str(name)]
    for port, net in ports.items():
        argv += ["--port", f"{port}={net}"]
    return argv + [str(name) for name in files]


def run(capsys, argv):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match[1]] = match[2]
        else:
            assert line.startswith("*") and "=" not in line, line
    return figures


# HAND CALCULATION

def test_two_devices_by_hand(capsys):
    netlist = CASES / "two_device.spice"
    wave = CASES / "two_device.txt"
    ports = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}
    code, out, err = run(capsys, arguments(netlist, "pair", ports, [wave]))
    assert code == 0, err

    # XN gate gn, drain out, source and bulk 0; XP gate gp, drain out, source and bulk vdd
    assert read_figures(out) == {
        "stress_vgs_v": "2.200",  # XP at 2 ns, |-0.4 - 1.8|
        "stress_vgd_v": "2.400",  # XN at 3 ns, |2.1 - -0.3|
        "stress_vds_v": "2.000",  # XP at 3 ns, |-0.3 - 1.7|
        "stress_vgb_accumulation_v": "0.500",  # XN at 2 ns, 0 - -0.5
        "stress_max_v": "2.400",  # vgd
        "stress_vgb_any_v": "2.200",  # XP at 2 ns, |-0.4 - 1.8|
        "stress_junction_forward_v": "0.300",  # XN drain at 3 ns, 0 - -0.3
        "stress_peak_v": "2.400",  # vgd, no hold time
    }
    assert f"* stress_vgs_v: XP (pfet) in {wave} at time 2e-09 s" in out.splitlines()
    assert f"* stress_max_v: stress_vgd_v, XN (nfet) in {wave} at time 3e-09 s" in out.splitlines()
    assert f"* stress_junction_forward_v: XN (nfet) in {wave} at time 3e-09 s" in out.splitlines()


# ORDER

@pytest.mark.parametrize("netlist", ["two_nfets_ab.spice", "two_nfets_ba.spice"])
@pytest.mark.parametrize("files", [("two_nfets_low.txt", "two_nfets_high.txt"), ("two_nfets_high.txt", "two_nfets_low.txt")])
def test_larger_stress_wins_in_any_order(netlist, files):
    ports = {"D": "d", "VSS": "0"}
    worst = measure(CASES / netlist, "two_nfets", "x1", ports, [CASES / name for name in files])

    assert worst["vgs_v"].value == pytest.approx(2.5)
    assert worst["vgs_v"].device == "XB"
    assert Path(worst["vgs_v"].path).name == "two_nfets_high.txt"
    assert worst["vgs_v"].time == pytest.approx(2e-9)


# ACCUMULATION AND JUNCTIONS

@pytest.mark.parametrize(
    "subckt, wave, accumulation, any_state",
    [
        ("one_nfet", "nfet_gate_below.txt", 0.3, 0.3),  # gate -0.1 under bulk 0.2
        ("one_nfet", "nfet_gate_above.txt", 0.0, 1.8),
        ("one_pfet", "pfet_gate_above.txt", 0.2, 0.2),  # gate 2.0 over bulk 1.8
        ("one_pfet", "pfet_gate_below.txt", 0.0, 1.8),
    ],
)
def test_accumulation(subckt, wave, accumulation, any_state):
    worst = measure(CASES / "single.spice", subckt, "x1", SINGLE_PORTS, [CASES / wave])
    assert worst["vgb_accumulation_v"].value == pytest.approx(accumulation)
    assert worst["vgb_any_v"].value == pytest.approx(any_state)


@pytest.mark.parametrize(
    "subckt, wave, forward",
    [
        ("one_nfet", "nfet_gate_below.txt", 0.2),  # bulk 0.2 over source 0
        ("one_nfet", "nfet_gate_above.txt", 0.0),  # source at bulk, drain above
        ("one_pfet", "pfet_gate_above.txt", 0.0),  # source at bulk, drain below
        ("one_pfet", "pfet_gate_below.txt", 0.3),  # drain 2.1 over bulk 1.8
    ],
)
def test_junction_forward(subckt, wave, forward):
    worst = measure(CASES / "single.spice", subckt, "x1", SINGLE_PORTS, [CASES / wave])
    assert worst["junction_forward_v"].value == pytest.approx(forward)


def test_zero_figures_say_so(capsys):
    argv = arguments(CASES / "single.spice", "one_nfet", SINGLE_PORTS, [CASES / "nfet_gate_above.txt"])
    code, out, err = run(capsys, argv)
    assert code == 0, err
    assert "stress_vgb_accumulation_v = 0.000" in out.splitlines()
    assert "* stress_vgb_accumulation_v: no device reaches accumulation" in out.splitlines()
    assert "stress_junction_forward_v = 0.000" in out.splitlines()
    assert "* stress_junction_forward_v: every junction stays reversed" in out.splitlines()


def test_ground_names():
    for ground in ("0", "GND"):
        worst = measure(CASES / "single.spice", "one_nfet", "x1", {**SINGLE_PORTS, "S": ground, "B": ground},
                        [CASES / "nfet_gate_above.txt"])
        assert worst["vgs_v"].value == pytest.approx(1.8)


def test_appended_runs_are_read():
    worst = measure(CASES / "single.spice", "one_nfet", "x1", SINGLE_PORTS, [CASES / "appended.txt"])
    assert worst["vgs_v"].value == pytest.approx(1.9)


# FAILURES

def single(files, subckt="one_nfet", ports=SINGLE_PORTS, netlist="single.spice", prefix="stress"):
    return arguments(CASES / netlist, subckt, ports, [CASES / name for name in files], prefix=prefix)


FAILURES = {
    "waveform missing": (single(["absent.txt"]), ["absent.txt", "missing"]),
    "waveform empty": (single(["empty.txt"]), ["empty.txt", "empty"]),
    "header without samples": (single(["header_only.txt"]), ["header_only.txt", "no samples"]),
    "no files": (single([]), ["no waveform files"]),
    "header without time": (single(["no_time.txt"]), ["no_time.txt", "does not start with a time column"]),
    "no header": (single(["no_names.txt"]), ["no_names.txt", "wr_vecnames"]),
    "time repeats": (single(["repeated_time.txt"]), ["repeated_time.txt", "wr_singlescale"]),
    "bad number": (single(["bad_number.txt"]), ["bad_number.txt", "line 3 does not parse"]),
    "short line": (single(["short_line.txt"]), ["short_line.txt", "line 3 has 4 values"]),
    "nan": (single(["nan.txt"]), ["nan.txt", "v(g) is nan"]),
    "second header differs": (single(["changed_header.txt"]), ["changed_header.txt", "second header"]),
    "bad file after good": (single(["nfet_gate_above.txt", "nan.txt"]), ["nan.txt", "nan"]),
    "netlist missing": (single(["nfet_gate_above.txt"], netlist="absent.spice"), ["absent.spice", "netlist file missing"]),
    "subckt not found": (single(["nfet_gate_above.txt"], subckt="nosuch"), ["single.spice", "nosuch not found"]),
    "three terminals": (
        single(["nfet_gate_above.txt"], subckt="three_terminals", netlist="bad_device.spice"),
        ["bad_device.spice", "line 2", "XM has 3 terminals"],
    ),
    "open quote": (
        single(["nfet_gate_above.txt"], subckt="open_quote", netlist="bad_device.spice"),
        ["bad_device.spice", "line 6", "unbalanced"],
    ),
    "net without column": (single(["missing_bulk.txt"]), ["missing_bulk.txt", "no column v(b) for the bulk of XM"]),
    "port map missing": (
        single(["nfet_gate_above.txt"], ports={"D": "d", "G": "g", "S": "s"}),
        ["single.spice", "port B", "--port B=NET"],
    ),
    "port not in subckt": (
        single(["nfet_gate_above.txt"], ports={**SINGLE_PORTS, "EN": "en"}),
        ["single.spice", "--port EN names no port"],
    ),
    "port entry malformed": (single(["nfet_gate_above.txt"]) + ["--port", "D"], ["'D' is not PORT=NET"]),
    "no MOS": (
        single(["nfet_gate_above.txt"], subckt="caps_only", netlist="no_mos.spice", ports={"TOP": "d", "BOTTOM": "0"}),
        ["no_mos.spice", "no MOS device"],
    ),
    "bad prefix": (single(["nfet_gate_above.txt"], prefix="stress vgs"), ["not a plain name"]),
}


@pytest.mark.parametrize("case", FAILURES, ids=list(FAILURES))
def test_failure_prints_no_figure(capsys, case):
    argv, words = FAILURES[case]
    code, out, err = run(capsys, argv)
    assert code != 0
    assert out == ""
    for word in words:
        assert word in err


def test_function_raises_without_files():
    with pytest.raises(StressError, match="no waveform files"):
        measure(CASES / "single.spice", "one_nfet", "x1", SINGLE_PORTS, [])


# COMMAND LINE

def test_module_runs_from_shell():
    argv = arguments(CASES / "single.spice", "one_pfet", SINGLE_PORTS, [CASES / "pfet_gate_above.txt"], prefix="channel")
    result = subprocess.run([sys.executable, "-m", "spud.stress", *argv], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["channel_vgb_accumulation_v"] == "0.200"


# NGSPICE

DECK = """\
* stress reader check
.lib {library} tt
.include {cell}
VD d 0 1.2
VB bulk 0 0.3
VG gin 0 PWL(0 0 1n 0 2n -0.5 10n -0.5 11n 1.8 20n 1.8 21n 0 30n 0)
X1 d gin 0 bulk gated_nfet
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 30n
wrdata {output} v(d) v(X1.G) gin bulk i(vd)
.endc
.end
"""


def test_ngspice_wrdata(tmp_path, capsys):
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"sky130 library not found at {library}, set PDK_ROOT"
    output = tmp_path / "gated_nfet.txt"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bench.spice").write_text(
        DECK.format(library=library, cell=CASES / "ngspice_cell.spice", output=output.name)
    )

    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.is_file(), result.stdout + result.stderr

    ports = {"D": "d", "GIN": "gin", "S": "0", "B": "bulk"}
    code, out, err = run(capsys, arguments(CASES / "ngspice_cell.spice", "gated_nfet", ports, [output]))
    assert code == 0, err

    # gate swings -0.5 V to 1.8 V, drain 1.2 V, source 0 V, bulk 0.3 V
    figures = {name: float(value) for name, value in read_figures(out).items()}
    assert figures == pytest.approx(
        {
            "stress_vgs_v": 1.8,
            "stress_vgd_v": 1.7,
            "stress_vds_v": 1.2,
            "stress_vgb_accumulation_v": 0.8,
            "stress_max_v": 1.8,
            "stress_vgb_any_v": 1.5,
            "stress_junction_forward_v": 0.3,
            "stress_peak_v": 1.8,
        },
        abs=1e-3,
    )


# HOLD TIME

def write_wave(path, rows):
    path.write_text("time v(d) v(g)\n" + "".join(f"{t:g} {d:g} {g:g}\n" for t, d, g in rows))
    return path


def pulse_rows(base, top, start, width):
    # gate at base with one step up to top between start and start + width, 1 ps edges
    times = [0, start - 1e-12, start, start + width, start + width + 1e-12, 5e-9]
    levels = [base, base, top, top, base, base]
    return [(t, 0.0, g) for t, g in zip(times, levels)]


HOLD_PORTS = {"D": "d", "G": "g", "S": "0", "B": "0"}


def test_hold_counts_only_a_held_voltage(tmp_path):
    wave = write_wave(tmp_path / "pulse.txt", pulse_rows(1.9, 2.3, 1e-9, 0.3e-9))
    netlist = CASES / "one_nfet.spice"

    # 2.3 V for 0.3 ns on a 1.9 V base: a 0.2 ns hold sees the pulse, a 0.5 ns hold the base
    assert measure(netlist, "one_nfet", "x1", HOLD_PORTS, [wave], hold=0.2e-9)["vgs_v"].value == pytest.approx(2.3)
    assert measure(netlist, "one_nfet", "x1", HOLD_PORTS, [wave], hold=0.5e-9)["vgs_v"].value == pytest.approx(1.9)
    assert measure(netlist, "one_nfet", "x1", HOLD_PORTS, [wave], hold=0.5e-9)["peak_v"].value == pytest.approx(2.3)


def test_hold_reads_the_window_end_between_samples(tmp_path):
    # a ramp from 2.0 V at 1 ns to 1.0 V at 2 ns: held for 0.5 ns from 1 ns, the level is 1.5 V
    rows = [(0, 0.0, 2.0), (1e-9, 0.0, 2.0), (2e-9, 0.0, 1.0), (4e-9, 0.0, 1.0)]
    wave = write_wave(tmp_path / "ramp.txt", rows)
    worst = measure(CASES / "one_nfet.spice", "one_nfet", "x1", HOLD_PORTS, [wave], hold=1.5e-9)
    assert worst["vgs_v"].value == pytest.approx(1.5)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_hold_picks_the_longer_pulse_in_any_order(tmp_path, order):
    waves = {
        "short": write_wave(tmp_path / "short.txt", pulse_rows(1.0, 2.5, 1e-9, 0.2e-9)),
        "long": write_wave(tmp_path / "long.txt", pulse_rows(1.0, 2.1, 1e-9, 0.8e-9)),
    }
    worst = measure(CASES / "one_nfet.spice", "one_nfet", "x1", HOLD_PORTS, [waves[name] for name in order], hold=0.5e-9)
    assert worst["vgs_v"].value == pytest.approx(2.1)
    assert Path(worst["vgs_v"].path).name == "long.txt"
    assert worst["peak_v"].value == pytest.approx(2.5)


def test_run_shorter_than_hold_fails(tmp_path):
    wave = write_wave(tmp_path / "brief.txt", [(0, 0.0, 1.0), (0.2e-9, 0.0, 1.0)])
    with pytest.raises(StressError, match="shorter than the hold"):
        measure(CASES / "one_nfet.spice", "one_nfet", "x1", HOLD_PORTS, [wave], hold=0.5e-9)


def test_negative_hold_fails(tmp_path):
    wave = write_wave(tmp_path / "flat.txt", [(0, 0.0, 1.0), (1e-9, 0.0, 1.0)])
    with pytest.raises(StressError, match="hold time"):
        measure(CASES / "one_nfet.spice", "one_nfet", "x1", HOLD_PORTS, [wave], hold=-1e-9)


# HIERARCHY

HIERARCHY = CASES / "hierarchy.spice"
HIERARCHY_PORTS = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}
HIERARCHY_NETS = ["in", "out", "vdd", "x1.xa.tail", "x1.xb.mid", "x1.xb.xdeep.tail"]


def test_hierarchy_by_hand(capsys):
    wave = CASES / "hierarchy.txt"
    code, out, err = run(capsys, arguments(HIERARCHY, "top", HIERARCHY_PORTS, [wave]))
    assert code == 0, err

    # XDIRECT        nfet d out,       g in,        s 0,                b 0
    # XA.XFOOT       nfet d out,       g in,        s x1.xa.tail,       b 0
    # XB.XUP         pfet d x1.xb.mid, g in,        s vdd,              b vdd
    # XB.XDEEP.XFOOT nfet d out,       g x1.xb.mid, s x1.xb.xdeep.tail, b 0
    assert read_figures(out) == {
        "stress_vgs_v": "2.400",  # XB.XDEEP.XFOOT at 2 ns, |2.3 - -0.1|
        "stress_vgd_v": "2.100",  # XB.XUP at 2 ns, |0.2 - 2.3|
        "stress_vds_v": "2.000",  # XB.XUP at 1 ns, |-0.2 - 1.8|
        "stress_vgb_accumulation_v": "0.200",  # XB.XDEEP.XFOOT at 1 ns, 0 - -0.2
        "stress_max_v": "2.400",  # vgs
        "stress_vgb_any_v": "2.300",  # XB.XDEEP.XFOOT at 2 ns, |2.3 - 0|
        "stress_junction_forward_v": "0.500",  # XB.XUP drain at 2 ns, 2.3 - 1.8
        "stress_peak_v": "2.400",
    }
    lines = out.splitlines()
    assert f"* stress_vgs_v: XB.XDEEP.XFOOT (nfet) in {wave} at time 2e-09 s" in lines
    assert f"* stress_vgb_accumulation_v: XB.XDEEP.XFOOT (nfet) in {wave} at time 1e-09 s" in lines
    assert f"* stress_junction_forward_v: XB.XUP (pfet) in {wave} at time 2e-09 s" in lines


def test_probe_nets_by_hand():
    assert probe_nets([HIERARCHY], "top", "x1", HIERARCHY_PORTS) == HIERARCHY_NETS
    assert probe_nets(HIERARCHY, "TOP", "X1", HIERARCHY_PORTS, {"OUTP": "PL"}, "VDD") == sorted(
        HIERARCHY_NETS + ["outp", "pl"]
    )


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    return path


HIERARCHY_COLUMNS = ["time", "v(in)", "v(out)", "v(vdd)", "v(x1.xa.tail)", "v(x1.xb.mid)", "v(x1.xb.xdeep.tail)"]


@pytest.mark.parametrize("netlist", ["hierarchy.spice", "hierarchy_reversed.spice"])
@pytest.mark.parametrize(
    "gate_in, gate_mid, device",
    [
        (2.2, 2.1, "XDIRECT"),  # vgs |in - 0| against |x1.xb.mid - x1.xb.xdeep.tail|
        (2.1, 2.2, "XB.XDEEP.XFOOT"),
    ],
)
def test_worst_between_top_and_nested_device(tmp_path, netlist, gate_in, gate_mid, device):
    rows = [(t, gate_in, 0.0, 1.8, 1.0, gate_mid, 0.0) for t in (0.0, 1e-9)]
    wave = write_columns(tmp_path / "levels.txt", HIERARCHY_COLUMNS, rows)
    worst = measure(CASES / netlist, "top", "x1", HIERARCHY_PORTS, [wave])
    assert worst["vgs_v"].value == pytest.approx(2.2)
    assert worst["vgs_v"].device == device


def test_netlists_split_over_files(capsys):
    wave = CASES / "hierarchy.txt"
    code, whole, err = run(capsys, arguments(HIERARCHY, "top", HIERARCHY_PORTS, [wave]))
    assert code == 0, err
    split = [CASES / "split_cells.spice", CASES / "split_top.spice"]
    code, out, err = run(capsys, arguments(split, "top", HIERARCHY_PORTS, [wave]))
    assert code == 0, err
    assert out == whole

    # without the file of the children, their instances name unknown models
    code, out, err = run(capsys, arguments(split[1:], "top", HIERARCHY_PORTS, [wave]))
    assert code != 0 and out == ""
    assert "split_top.spice: line 3: XA uses leaf, which is neither a MOS device" in err


# HELD OUTPUT

DIP_COLUMNS = ["time", "v(d)", "v(g)", "v(outp)", "v(outn)", "v(pl)", "v(nl)", "v(vdd)"]
DIP_PORTS = {"D": "d", "G": "g", "S": "0", "B": "0"}


def dip_arguments(wave, held=("outp=pl", "outn=nl"), supply="vdd"):
    argv = arguments(CASES / "one_nfet.spice", "one_nfet", DIP_PORTS, [wave])
    for entry in held:
        argv += ["--held-output", entry]
    if supply is not None:
        argv += ["--supply", supply]
    return argv


def dip_lines(out):
    return [line for line in out.splitlines() if "output_dip_v" in line]


@pytest.mark.parametrize("held", [("outp=pl", "outn=nl"), ("outn=nl", "outp=pl")])
@pytest.mark.parametrize("outp, outn, output", [(-0.15, -0.10, "outp"), (-0.10, -0.15, "outn")])
def test_deeper_dip_wins_in_any_order(tmp_path, capsys, held, outp, outn, output):
    rows = [(0.0, 0.0, 1.0, 0.0, 0.0, 1.8, 1.8, 1.8), (1e-9, 0.0, 1.0, outp, outn, 1.8, 1.8, 1.8)]
    wave = write_columns(tmp_path / "dip.txt", DIP_COLUMNS, rows)
    code, out, err = run(capsys, dip_arguments(wave, held))
    assert code == 0, err
    phase = {"outp": "pl", "outn": "nl"}[output]
    assert dip_lines(out) == [
        "stress_output_dip_v = 0.150",
        f"* stress_output_dip_v: {output} held by {phase} in {wave} at time 1e-09 s",
    ]
    assert out.splitlines()[-2] == "stress_output_dip_v = 0.150"


@pytest.mark.parametrize("held", [("outp=pl", "outn=nl"), ("outn=nl", "outp=pl")])
def test_first_output_wins_a_tie(tmp_path, held):
    rows = [(0.0, 0.0, 1.0, -0.15, -0.15, 1.8, 1.8, 1.8), (1e-9, 0.0, 1.0, 0.0, 0.0, 1.8, 1.8, 1.8)]
    wave = write_columns(tmp_path / "tie.txt", DIP_COLUMNS, rows)
    worst = measure(CASES / "one_nfet.spice", "one_nfet", "x1", DIP_PORTS, [wave],
                    held_outputs=dict(entry.split("=") for entry in held), supply="vdd")
    assert worst["output_dip_v"].output == held[0].split("=")[0]


@pytest.mark.parametrize("order", [("shallow", "deep"), ("deep", "shallow")])
def test_deeper_dip_wins_across_files(tmp_path, order):
    waves = {}
    for name, level in (("shallow", -0.1), ("deep", -0.2)):
        rows = [(0.0, 0.0, 1.0, level, 0.0, 1.8, 0.0, 1.8), (1e-9, 0.0, 1.0, 0.0, 0.0, 1.8, 0.0, 1.8)]
        waves[name] = write_columns(tmp_path / f"{name}.txt", DIP_COLUMNS, rows)
    worst = measure(CASES / "one_nfet.spice", "one_nfet", "x1", DIP_PORTS, [waves[name] for name in order],
                    held_outputs={"outp": "pl"}, supply="vdd")
    assert worst["output_dip_v"].value == pytest.approx(0.2)
    assert worst["output_dip_v"].path == waves["deep"]


@pytest.mark.parametrize(
    "phase, supply, dip",
    [
        (0.901, 1.8, 0.2),  # just above half of 1.8 V, held
        (0.9, 1.8, 0.05),  # at half, not held
        (0.899, 1.8, 0.05),
        (0.85, 1.6, 0.2),  # above half of the supply at that sample only
    ],
)
def test_hold_threshold_is_half_the_supply(tmp_path, phase, supply, dip):
    rows = [
        (0.0, 0.0, 1.0, -0.05, 0.0, 1.8, 1.8, 1.8),
        (1e-9, 0.0, 1.0, -0.2, 0.0, phase, 1.8, supply),
        (2e-9, 0.0, 1.0, -0.5, 0.0, 0.0, 1.8, 1.8),  # deepest, but not held
    ]
    wave = write_columns(tmp_path / "threshold.txt", DIP_COLUMNS, rows)
    worst = measure(CASES / "one_nfet.spice", "one_nfet", "x1", DIP_PORTS, [wave], held_outputs={"outp": "pl"}, supply="vdd")
    assert worst["output_dip_v"].value == pytest.approx(dip)


@pytest.mark.parametrize(
    "level, lines",
    [
        (0.0, ["stress_output_dip_v = 0.000", "* stress_output_dip_v: no held output goes below VSS"]),
        (0.3, ["stress_output_dip_v = 0.000", "* stress_output_dip_v: no held output goes below VSS"]),
        (-0.004, ["stress_output_dip_v = 0.004", "* stress_output_dip_v: outp held by pl in {wave} at time 1e-09 s"]),
    ],
)
def test_dip_of_zero_says_so(tmp_path, capsys, level, lines):
    rows = [(0.0, 0.0, 1.0, 0.5, 0.5, 0.0, 1.8, 1.8), (1e-9, 0.0, 1.0, level, level, 1.8, 0.0, 1.8)]
    wave = write_columns(tmp_path / "flat.txt", DIP_COLUMNS, rows)
    code, out, err = run(capsys, dip_arguments(wave, ["outp=pl"]))
    assert code == 0, err
    assert dip_lines(out) == [line.format(wave=wave) for line in lines]


def test_no_dip_figure_without_held_outputs(capsys):
    code, out, err = run(capsys, arguments(CASES / "single.spice", "one_nfet", SINGLE_PORTS, [CASES / "nfet_gate_above.txt"]))
    assert code == 0, err
    assert "output_dip_v" not in out


# RAW FILES

RAW_NAMES = ["time", "v(x1.gn)", "v(X1.GP)", "v(out)", "v(vdd)", "v(in)", "i(vdd)"]


def two_device_rows():
    return np.loadtxt(CASES / "two_device.txt", skiprows=1, ndmin=2)


def raw_header(names, points, flags="real", data="Binary:", skip=()):
    lines = {
        "Title": "Title: * stress check",
        "Date": "Date: today",
        "Command": "Command: ngspice-45",
        "Plotname": "Plotname: Transient Analysis",
        "Flags": f"Flags: {flags}",
        "No. Variables": f"No. Variables: {len(names)}",
        "No. Points": f"No. Points: {points}",
    }
    text = "".join(f"{line}\n" for key, line in lines.items() if key not in skip)
    text += "Variables:\n" + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    return (text + data + "\n").encode()


def binary_raw(rows, names=RAW_NAMES, points=None, **header):
    rows = np.asarray(rows, dtype=np.float64)
    return raw_header(names, len(rows) if points is None else points, **header) + rows.tobytes()


def ascii_raw(rows, names=RAW_NAMES, points=None, **header):
    body = ""
    for index, row in enumerate(rows):
        body += f" {index}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n"
    return raw_header(names, len(rows) if points is None else points, data="Values:", **header) + body.encode()


@pytest.mark.parametrize("writer", [binary_raw, ascii_raw])
def test_raw_file_by_hand(tmp_path, writer):
    wave = tmp_path / "two_device.raw"
    wave.write_bytes(writer(two_device_rows()))
    ports = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}
    from_raw = measure(CASES / "two_device.spice", "pair", "x1", ports, [wave])
    from_text = measure(CASES / "two_device.spice", "pair", "x1", ports, [CASES / "two_device.txt"])
    for figure, entry in from_text.items():
        assert from_raw[figure].value == pytest.approx(entry.value)
        assert (from_raw[figure].device, from_raw[figure].time) == (entry.device, entry.time)


BAD_ROWS = [[0.0, 0.1, 0.2], [1e-9, 0.3, 0.4], [2e-9, 0.5, 0.6]]
BAD_NAMES = ["time", "v(a)", "v(b)"]

RAW_FAILURES = {
    "truncated binary": (binary_raw(BAD_ROWS, BAD_NAMES)[:-4], "binary block is truncated inside point 3 of 3"),
    "binary short of the point count": (binary_raw(BAD_ROWS, BAD_NAMES, points=4), "holds 3 points, the header says 4"),
    "binary past the point count": (binary_raw(BAD_ROWS, BAD_NAMES, points=2), "more than the 2 points"),
    "complex": (binary_raw(BAD_ROWS, BAD_NAMES, flags="complex"), "is complex"),
    "two binary plots": (binary_raw(BAD_ROWS, BAD_NAMES) * 2, "more than one plot"),
    "two ascii plots": (ascii_raw(BAD_ROWS, BAD_NAMES) * 2, "more than one plot"),
    "no time": (binary_raw(BAD_ROWS, ["v(c)", "v(a)", "v(b)"]), "no time variable"),
    "time not first": (binary_raw(BAD_ROWS, ["v(a)", "time", "v(b)"]), "time is not the first variable"),
    "truncated ascii": (ascii_raw(BAD_ROWS, BAD_NAMES)[:-20], "Values: block is truncated inside point 3 of 3"),
    "ascii short of the point count": (ascii_raw(BAD_ROWS, BAD_NAMES, points=4), "holds 3 points, the header says 4"),
    "ascii not numbers": (ascii_raw(BAD_ROWS, BAD_NAMES).replace(b"5.0", b"5.x"), "does not parse as real numbers"),
    "nan": (binary_raw([[0.0, 0.1, 0.2], [1e-9, np.nan, 0.4]], BAD_NAMES), "v(a) is nan at time 1e-09 s"),
    "no date": (binary_raw(BAD_ROWS, BAD_NAMES, skip=("Date",)), "no Date: line"),
    "odd flags": (binary_raw(BAD_ROWS, BAD_NAMES, flags="real padded"), "not understood"),
    "no data line": (raw_header(BAD_NAMES, 3)[: -len(b"Binary:\n")], "ends before its Binary: or Values: line"),
    "unknown header line": (b"Remark: none\n" + binary_raw(BAD_ROWS, BAD_NAMES), "'Remark: none' does not parse"),
    "variable count": (binary_raw(BAD_ROWS, BAD_NAMES).replace(b"No. Variables: 3", b"No. Variables: 4"),
                       "lists 3 variables, No. Variables says 4"),
    "no points": (raw_header(BAD_NAMES, 0), "holds no samples"),
}


@pytest.mark.parametrize("case", RAW_FAILURES, ids=list(RAW_FAILURES))
def test_broken_raw_file_fails(tmp_path, case):
    content, message = RAW_FAILURES[case]
    wave = tmp_path / "broken.raw"
    wave.write_bytes(content)
    with pytest.raises(RawError) as error:
        read_waveform(wave)
    assert str(error.value).startswith(f"{wave}: ")
    assert message in str(error.value)


RAW_DECK = """\
* stress raw reader check
.include {cells}
.include {devices}
VSUPPLY vdd 0 PULSE(1.8 1.98 2n 1n 1n 3n 10n)
VIN in 0 PULSE(-0.3 1.8 1n 0.2n 0.2n 2n 5n)
VPHASE phase 0 PULSE(0 1.8 0.5n 0.1n 0.1n 3n 5n)
XDUT in out vdd 0 chain
RPULL out below 2k
VBELOW below 0 -1
{saves}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 10n
write run_binary.raw
set filetype=ascii
write run_ascii.raw
wrdata run.txt {vectors}
.endc
.end
"""


# The deck defines toy_nfet and toy_pfet as resistors, each with an inner node as the kit's fet
# models have. spud.stress reads toy_cells.spice alone and so takes them as fets.
def test_raw_files_match_wrdata(tmp_path):
    cells = CASES / "toy_cells.spice"
    ports = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}
    held = {"out": "phase"}
    nets = probe_nets([cells], "chain", "xdut", ports, held, "vdd")
    assert nets == ["in", "out", "phase", "vdd", "xdut.mid", "xdut.xfirst.tail", "xdut.xsecond.tail"]

    vectors = " ".join(f"v({net})" for net in nets)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bench.spice").write_text(
        RAW_DECK.format(cells=cells, devices=CASES / "toy_devices.spice", saves=f".save {vectors}", vectors=vectors)
    )
    result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ["run_binary.raw", "run_ascii.raw", "run.txt"]
    for name in names:
        assert (tmp_path / name).is_file(), result.stdout + result.stderr

    # The deck saves the probe nets and no fet-internal node such as xdut.xfirst.xdown.inner.
    binary = read_waveform(tmp_path / "run_binary.raw")
    assert sorted(binary.columns) == sorted(["time"] + [f"v({net})" for net in nets])

    # wrdata prints nine digits, the raw files all of them
    text = read_waveform(tmp_path / "run.txt")
    for name in names[:2]:
        wave = read_waveform(tmp_path / name)
        assert len(wave.data) == len(text.data) > 10
        for net in ["time"] + nets:
            reference = text.column(net)
            assert reference is not None
            assert np.asarray(wave.column(net)) == pytest.approx(reference, rel=1e-7, abs=1e-15)

    figures = []
    for name in names:
        worst = measure(cells, "chain", "xdut", ports, [tmp_path / name], hold=0.2e-9, held_outputs=held, supply="vdd")
        figures.append({figure: (f"{entry.value:.3f}", getattr(entry, "device", None)) for figure, entry in worst.items()})
    assert figures[0] == figures[1] == figures[2]
    assert float(figures[0]["output_dip_v"][0]) > 0.1


# HIERARCHY AND HELD OUTPUT FAILURES

def failing(argv, capsys):
    code, out, err = run(capsys, argv)
    assert code != 0
    assert out == ""
    return err


def bad_instance(subckt):
    return arguments(CASES / "bad_instance.spice", subckt, {"A": "a", "VSS": "0"}, [CASES / "hierarchy.txt"])


def held_arguments(wave, held, supply):
    argv = arguments(HIERARCHY, "top", HIERARCHY_PORTS, [wave])
    for entry in held:
        argv += ["--held-output", entry]
    return argv + (["--supply", supply] if supply else [])


HIERARCHY_WAVE = CASES / "hierarchy.txt"

HIERARCHY_FAILURES = {
    "instantiates itself": (
        arguments(CASES / "recursive.spice", "self_loop", {"A": "a", "VSS": "0"}, [HIERARCHY_WAVE]),
        ["recursive.spice", "line 3", "XAGAIN makes subcircuit self_loop instantiate itself (self_loop, self_loop)"],
    ),
    "instantiates itself through another": (
        arguments(CASES / "recursive.spice", "loop_a", {"A": "a", "VSS": "0"}, [HIERARCHY_WAVE]),
        ["recursive.spice", "line 12", "XA makes subcircuit loop_a instantiate itself (loop_a, loop_b, loop_a)"],
    ),
    "port count": (
        bad_instance("port_count"),
        ["bad_instance.spice", "line 3", "XCHILD connects 2 nets, subcircuit leaf has 3 ports"],
    ),
    "subcircuit name typo": (
        bad_instance("typo"),
        ["bad_instance.spice", "line 8", "XCHILD uses laef, which is neither a MOS device"],
    ),
    "unknown kit": (
        bad_instance("wrong_kit"),
        ["bad_instance.spice", "line 13", "XC uses nokit_fd_pr__cap_mim_m3_1"],
    ),
    "defined twice": (
        arguments([HIERARCHY, CASES / "duplicate_leaf.spice"], "top", HIERARCHY_PORTS, [HIERARCHY_WAVE]),
        ["duplicate_leaf.spice", "line 1", "subcircuit leaf is defined twice", f"first in {HIERARCHY} line 15"],
    ),
    "port used deep down": (
        arguments(HIERARCHY, "top", {"IN": "in", "OUT": "out", "VSS": "0"}, [HIERARCHY_WAVE]),
        ["hierarchy.spice", "port VDD of top is used by XB.XUP but has no --port VDD=NET entry"],
    ),
    "nested column missing": (
        arguments(HIERARCHY, "top", HIERARCHY_PORTS, [CASES / "two_device.txt"]),
        ["two_device.txt", "no column v(x1.xa.tail) for the source of XA.XFOOT"],
    ),
    "held output without supply": (held_arguments(HIERARCHY_WAVE, ["out=in"], None), ["--held-output needs --supply"]),
    "supply without held output": (held_arguments(HIERARCHY_WAVE, [], "vdd"), ["--supply is given without a --held-output"]),
    "held output malformed": (held_arguments(HIERARCHY_WAVE, ["out"], "vdd"), ["'out' is not OUT=PHASE"]),
    "held output twice": (held_arguments(HIERARCHY_WAVE, ["out=in", "OUT=vdd"], "vdd"), ["output out is given twice"]),
    "never held": (
        held_arguments(HIERARCHY_WAVE, ["out=vdd", "in=x1.xa.tail"], "vdd"),
        ["held output in is never held: v(x1.xa.tail) stays at or below half of v(vdd) in every file"],
    ),
    "no output column": (
        held_arguments(HIERARCHY_WAVE, ["outp=in"], "vdd"),
        ["hierarchy.txt", "no column v(outp) for the output of held output outp"],
    ),
    "no phase column": (
        held_arguments(HIERARCHY_WAVE, ["out=pl"], "vdd"),
        ["hierarchy.txt", "no column v(pl) for the phase of held output out"],
    ),
    "no supply column": (
        held_arguments(HIERARCHY_WAVE, ["out=in"], "vsupply"),
        ["hierarchy.txt", "no column v(vsupply) for the supply of held output out"],
    ),
}


@pytest.mark.parametrize("case", HIERARCHY_FAILURES, ids=list(HIERARCHY_FAILURES))
def test_hierarchy_failure_prints_no_figure(capsys, case):
    argv, words = HIERARCHY_FAILURES[case]
    err = failing(argv, capsys)
    for word in words:
        assert word in err
