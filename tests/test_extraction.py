import re
import subprocess
from pathlib import Path

import pytest

from bench_runner import models
from spud.extraction import ExtractionError, main, merge

CASES = Path(__file__).parent / "cases" / "extraction"
FINGERS = CASES / "fingers.spice"
SIMULATED = CASES / "simulated.spice"
TIMEOUT = 300  # seconds, only a guard against a hung run


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


# MERGED FINGERS

def test_fingers_merge_with_their_diffusion_by_side():
    merged, count = merge(FINGERS.read_text(), FINGERS)
    cards = devices(merged)

    # D holds 1.55 + 0.825 + 0.825 um2 and S 3 x 0.825 um2 over three fingers
    assert cards["X0"] == ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.06667 pd=7.09333 "
                           "as=0.825 ps=5.33 w=5 l=0.15 m=3")
    assert "X1" not in cards and "X2" not in cards
    assert count == 9


def test_fingers_merge_the_same_in_either_orientation():
    text = FINGERS.read_text()
    flipped = text.replace("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33",
                           "X0 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62")
    assert flipped != text
    assert devices(merge(flipped)[0])["X0"] == devices(merge(text)[0])["X0"]

    # the end finger on S this time
    other = text.replace("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33",
                         "X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62")
    card = devices(merge(other)[0])["X0"]
    assert "ad=0.825 pd=5.33 as=1.06667 ps=7.09333" in card


def test_devices_that_differ_stay_apart():
    cards = devices(merge(FINGERS.read_text())[0])

    # another gate, width, bulk or model, a dummy, and plates the other way round
    for name in ("X3", "X4", "X5", "X6", "X7", "X10", "X11"):
        assert " m=" not in cards[name], name
    assert cards["X8"].endswith("w=30 l=30 m=2")
    assert "X9" not in cards


def test_wiring_and_comments_are_kept():
    merged = merge(FINGERS.read_text(), FINGERS)[0]
    assert "C0 D S 1.2f" in merged and "C1 G B 0.4f" in merged
    assert merged.startswith(f"* Parallel fingers merged by spud.extraction from {FINGERS}\n* fingers,")
    assert merged.count(".subckt") == 1 and merged.rstrip().endswith(".ends")


def test_a_device_with_a_multiplier_is_left_alone():
    text = FINGERS.read_text().replace("X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15",
                                       "X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 m=2")
    cards = devices(merge(text)[0])
    assert cards["X1"].endswith("m=2")
    assert cards["X0"].endswith("m=2")


def test_each_subcircuit_merges_its_own_fingers():
    text = FINGERS.read_text()
    second = text.replace(".subckt fingers", ".subckt again").replace("* fingers, written", "* again, written")
    second = second.replace("X9 D B sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n", "")
    assert second.count("cap_mim_m3_1") == 2
    merged = merge(text + second)[0]
    first_half, second_half = merged.split(".subckt again")
    assert devices(first_half)["X8"].endswith("w=30 l=30 m=2")
    assert devices(second_half)["X8"].endswith("w=30 l=30")
    for half in (first_half, second_half):
        assert devices(half)["X0"].endswith("w=5 l=0.15 m=3")


def test_a_single_device_keeps_its_card():
    cards = devices(merge(FINGERS.read_text())[0])
    assert cards["X4"] == "X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15"


# GARBLED INPUT

@pytest.mark.parametrize("old, new, message", [
    ("ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5", "pd=10.62 as=0.825 ps=5.33 w=5", "has no ad"),
    ("X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2", "X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2u2", "not a number"),
    ("X7 D G S B sky130_fd_pr__pfet_01v8", "X7 D G S sky130_fd_pr__pfet_01v8", "needs 4 nets"),
    ("X11 G other sky130_fd_pr__res_xhigh_po_0p35 l=2.8", "X11 G other sky130_fd_pr__res_xhigh_po_0p35 l=", "cannot read"),
    ("X11 G other sky130_fd_pr__res_xhigh_po_0p35 l=2.8", "X11 l=2.8", "has no model"),
    (".ends", "", "has no .ends"),
    (".subckt fingers D G S B", "", "no .subckt"),
    ("* fingers, written as Magic extracts a cell", "+ w=5", "follows no card"),
    ("X11 G other sky130_fd_pr__res_xhigh_po_0p35 l=2.8", "X11 G other sky130_fd_pr__res_xhigh_po_0p35 l={2.8", "unbalanced"),
])
def test_garbled_netlists_fail(old, new, message):
    text = FINGERS.read_text()
    assert old in text
    with pytest.raises(ExtractionError, match=message):
        merge(text.replace(old, new, 1), FINGERS)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert main([str(FINGERS), str(output)]) == 0
    assert "9 instances from 12 devices" in capsys.readouterr().out
    assert output.read_text() == merge(FINGERS.read_text(), FINGERS)[0]


# SECOND SIMULATION
# The merged netlist must draw the same drain current, gate charge and
# capacitor charge as the fingers one by one, in one deck that runs both.

DECK = """* fingers against their merge
{models}
.temp 27
{fingers}
{merged}
VD_F d_f 0 0.9
VG_F g_f 0 pwl(0 0 1n 1.8)
VT_F top_f 0 pwl(0 0 1n 1.8)
XF d_f g_f 0 0 top_f simulated
VD_M d_m 0 0.9
VG_M g_m 0 pwl(0 0 1n 1.8)
VT_M top_m 0 pwl(0 0 1n 1.8)
XM d_m g_m 0 0 top_m merged
.tran 1p 1.2n
.control
set num_threads=1
run
meas tran drain_f find i(vd_f) at=0.5n
meas tran drain_m find i(vd_m) at=0.5n
meas tran gate_f integ i(vg_f) from=0 to=1.2n
meas tran gate_m integ i(vg_m) from=0 to=1.2n
meas tran top_f integ i(vt_f) from=0 to=1.2n
meas tran top_m integ i(vt_m) from=0 to=1.2n
.endc
.end
"""


def test_merged_fingers_simulate_as_the_fingers(tmp_path):
    fingers = SIMULATED.read_text()
    merged = merge(fingers)[0].replace(".subckt simulated", ".subckt merged")
    deck = tmp_path / "fingers.sp"
    deck.write_text(DECK.format(models="\n".join(models("tt", None)), fingers=fingers, merged=merged))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.MULTILINE))

    for name in ("drain", "gate", "top"):
        assert f"{name}_f" in figures and f"{name}_m" in figures, run.stdout[-2000:] + run.stderr[-2000:]
        fingers_value, merged_value = float(figures[f"{name}_f"]), float(figures[f"{name}_m"])
        assert fingers_value != 0
        assert merged_value == pytest.approx(fingers_value, rel=1e-5), name
