import pytest
from runner_cases import CHANNEL, ROOT, figures, quiet_run

from spud import runner
from spud.runner import Job, Point


# STEPPED POINT
# The channel's drive deck at a corner job's second point against a fresh
# process there.

def test_channel_stepped_point_within_a_thousandth(tmp_path):
    setup = runner.load_setup(CHANNEL, ROOT)
    corner = setup.corners["sf_low"]
    jobs = [Job("stepped", corner, (Point(-40, 1.62), Point(125, 1.98)), 1, False),
            Job("fresh", corner, (Point(125, 1.98),), 1, False)]
    records, failed, _ = quiet_run(setup, "drive", jobs, tmp_path / "run", workers=1)
    assert not failed
    stepped, fresh = figures(records, "stepped", 1), figures(records, "fresh")
    assert stepped.keys() == fresh.keys()
    for name, value in fresh.items():
        assert stepped[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name
