import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from spud.stress import StressError, main, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"
SINGLE_PORTS = {"D": "d", "G": "g", "S": "s", "B": "b"}
FIGURE_LINE = re.compile(r"(\S+) = (-?\d+\.\d{3})")


def arguments(netlist, subckt, ports, files, prefix="stress", instance="x1"):
    argv = ["--netlist", str(netlist), "--subckt", subckt, "--instance", instance, "--prefix", prefix]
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
