import dataclasses

from runner_cases import CHANNEL, ROOT, figures, quiet_run, with_bench

from spud import runner
from spud.runner import Job, Point


# REPEATED SAMPLE
# One mismatch sample of the channel's drive deck twice, and across the mode
# change. The class-D deck runs the same sample with recycling off from the
# start and no reset, and its measured lines must equal those after the mode
# change.

def classd_only_deck(path):
    text = (ROOT / "benches" / "adiabatic_channel_drive.sp").read_text()
    head, control = text.split(".control\n")
    classd = control.split("* CLASS-D MODE")[1]
    assert "alterparam recycling=0\noption trtol=2\nreset\nrun\n" in classd
    classd = classd.replace("alterparam recycling=0\noption trtol=2\nreset\n", "set num_threads=1\noption trtol=2\n")
    path.write_text(head.replace(".param recycling=1", ".param recycling=0") + ".control\n" + classd)
    return path


def test_channel_sample_repeats_across_the_mode_change(tmp_path):
    setup = runner.load_setup(CHANNEL, ROOT)
    measured = "cat $SIGNOFF_DIR/drive.txt"
    both = dataclasses.replace(with_bench(setup, "drive", post=measured), rows=())
    corner = setup.corners["ss_low"]
    point = (Point(corner.temp, corner.vdd),)
    jobs = [Job("sample", corner, point, 3, True), Job("sample_again", corner, point, 3, True)]
    records, failed, _ = quiet_run(both, "drive", jobs, tmp_path / "both", workers=1)
    assert not failed

    classd = dataclasses.replace(with_bench(setup, "drive", deck=classd_only_deck(tmp_path / "classd.sp"), post=measured),
                                 rows=())
    alone, failed, _ = quiet_run(classd, "drive", [Job("sample_classd", corner, point, 3, True)], tmp_path / "classd",
                                 workers=1)
    assert not failed

    first, again = figures(records, "sample"), figures(records, "sample_again")
    assert first == again
    classd_figures = figures(alone, "sample_classd")
    assert sorted(classd_figures) == sorted(name for name in first if name.startswith("classd_"))
    for name, value in classd_figures.items():
        assert first[name] == value, name
