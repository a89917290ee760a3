import json
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import distributed
import pytest
from runner_cases import CHANNEL, ROOT, figures, quiet_run, with_bench

from spud import runner
from spud.runner import Corner, Job, Point, RunnerError

CASES = Path(__file__).parent / "cases" / "runner"


@pytest.fixture
def divider():
    return runner.load_setup(CASES.relative_to(ROOT) / "divider.toml", ROOT)


# CONFIGURATION

def test_channel_rows_give_corner_jobs_and_samples():
    setup = runner.load_setup(CHANNEL, ROOT)
    bench, jobs = runner.sweep_jobs(setup, "vflip_ratio")
    assert bench == "drive"
    assert [job.name for job in jobs] == ["tt", "ss_low", "ss_high", "ff_low", "sf_low", "fs_low"]
    assert all(len(job.points) == 4 for job in jobs)
    assert jobs[1].points == (Point(-40, 1.62), Point(-40, 1.98), Point(125, 1.62), Point(125, 1.98))

    _, separate = runner.sweep_jobs(setup, "vflip_ratio", per_point=True)
    assert len(separate) == 24 and all(len(job.points) == 1 for job in separate)

    _, samples = runner.montecarlo_jobs(setup, "yield")
    assert len(samples) == 40
    assert [job.seed for job in samples] == list(range(1, 41))
    assert {job.corner.name for job in samples} == {"ss_low"}
    assert all(job.mismatch and job.points == (Point(-40, 1.62),) for job in samples)


def test_required_figures_come_from_the_rows(divider):
    assert runner.required_figures(divider, "divider") == ["full_current_ua", "half_current_ua"]


def test_missing_row_and_garbled_configuration_fail(divider, tmp_path):
    with pytest.raises(RunnerError, match="no row nothing"):
        runner.sweep_jobs(divider, "nothing")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(RunnerError, match="not valid TOML"):
        runner.load_setup(broken, tmp_path)
    with pytest.raises(RunnerError, match="cannot read"):
        runner.load_setup(tmp_path / "missing.toml", tmp_path)


# MODELS

def test_low_rc_corner_swaps_the_nominal_files():
    library = runner.kit_library()
    low = runner.model_lines(library, Corner("ss_low", "ss", -40, 1.62, "low", "low"), mismatch=True)
    text = "\n".join(low)
    for name in ("parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"):
        assert name in text
    assert "_nom.spice" not in text and "typical" not in text
    assert ".param MC_MM_SWITCH=1" in low

    typical = "\n".join(runner.model_lines(library, Corner("tt", "tt", 27, 1.8), mismatch=False))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical
    assert ".param MC_MM_SWITCH=0" in typical


def test_unknown_process_fails():
    with pytest.raises(RunnerError, match="no complete section .lib nokit"):
        runner.model_lines(runner.kit_library(), Corner("nokit", "nokit", 27, 1.8), mismatch=False)


def test_deck_that_sets_its_own_temperature_fails(divider, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text((CASES / "divider.sp").read_text().replace("VSUPPLY", ".temp 27\nVSUPPLY"))
    setup = with_bench(divider, "divider", deck=deck)
    job = Job("tt", divider.corners["tt"], (Point(27, 1.8),), 1, False)
    with pytest.raises(RunnerError, match="sets '.temp 27'"):
        runner.render_deck(setup, "divider", job, tmp_path)


# STEPPED POINTS
# The second point of a corner job must read as a fresh process there. Its
# first operating point only matches if the runner restores the scale that the
# first point's control section altered.

def test_stepped_point_equals_fresh_process(divider, tmp_path):
    corner = divider.corners["ss_low"]
    jobs = [Job("stepped", corner, (Point(-40, 1.62), Point(125, 1.98)), 1, False),
            Job("fresh", corner, (Point(125, 1.98),), 1, False)]
    records, failed, _ = quiet_run(divider, "divider", jobs, tmp_path / "run", workers=2)
    assert not failed
    assert figures(records, "stepped", 1) == figures(records, "fresh")
    assert figures(records, "stepped", 0)["full_current_ua"] != figures(records, "fresh")["full_current_ua"]


def test_samples_repeat_with_their_seed(divider, tmp_path):
    corner = divider.corners["ss_low"]
    point = (Point(-40, 1.62),)
    jobs = [Job("seed_2", corner, point, 2, True), Job("seed_2_again", corner, point, 2, True),
            Job("seed_3", corner, point, 3, True), Job("nominal", corner, point, 2, False)]
    records, failed, _ = quiet_run(divider, "divider", jobs, tmp_path / "run", workers=2)
    assert not failed
    assert figures(records, "seed_2") == figures(records, "seed_2_again")
    assert figures(records, "seed_2") != figures(records, "seed_3")
    assert figures(records, "seed_2") != figures(records, "nominal")


# RESULTS AND RESUME

def test_each_job_is_recorded_and_resume_skips_done_jobs(divider, tmp_path):
    bench, jobs = runner.sweep_jobs(divider, "current")
    folder = tmp_path / "run"
    records, failed, out = quiet_run(divider, bench, jobs, folder, workers=2)
    assert not failed and sorted(records) == ["ff_high", "ss_low", "tt"]
    assert "no earlier run of this deck" in out
    record = records["tt"]
    assert record["seed"] == 1 and record["cpu_seconds"] > 0 and record["status"] == "done"
    assert [(point["temp"], point["vdd"]) for point in record["points"]] == [(-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)]

    with pytest.raises(RunnerError, match="already holds a run"):
        quiet_run(divider, bench, jobs, folder)

    # a stop after two jobs
    results = folder / runner.RESULTS
    lines = results.read_text().splitlines()
    results.write_text("\n".join(lines[:2]) + "\n")
    kept = {json.loads(line)["job"] for line in lines[:2]}
    _, failed, out = quiet_run(divider, bench, jobs, folder, workers=2, resume=True)
    assert not failed
    assert "1 jobs of divider (4 points)" in out and "2 done before" in out
    rerun = [json.loads(line)["job"] for line in results.read_text().splitlines()[2:]]
    assert len(rerun) == 1 and rerun[0] not in kept


# A stop by SIGTERM while jobs of one process each run one after another. The
# poll is bounded by its count, and 81 jobs of about 0.2 s leave it time.
def test_stopped_run_loses_nothing_and_resumes(tmp_path):
    command = [sys.executable, "-m", "spud", "sweep", "--config", str(CASES.relative_to(ROOT) / "divider.toml"),
               "--row", "current_fine", "--per-point", "--jobs", "1", "--runs", str(tmp_path), "--run", "stopped"]
    results = tmp_path / "stopped" / runner.RESULTS
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(2000):
        if results.exists() and len(results.read_text().splitlines()) >= 5:
            break
        time.sleep(0.01)
    process.send_signal(signal.SIGTERM)
    _, errors = process.communicate()
    assert process.returncode == 130 and "spud: stopped" in errors

    kept = [json.loads(line) for line in results.read_text().splitlines()]
    assert 5 <= len(kept) < 81
    assert len({record["job"] for record in kept}) == len(kept)
    assert all(record["status"] == "done" for record in kept)

    resumed = subprocess.run(command + ["--resume"], cwd=ROOT, capture_output=True, text=True)
    assert resumed.returncode == 0, resumed.stderr
    assert f"{81 - len(kept)} jobs of divider" in resumed.stdout and f"{len(kept)} done before" in resumed.stdout
    records = [json.loads(line) for line in results.read_text().splitlines()]
    assert len(records) == 81 and len({record["job"] for record in records}) == 81


def test_resume_with_a_changed_deck_fails(divider, tmp_path):
    bench, jobs = runner.sweep_jobs(divider, "current")
    quiet_run(divider, bench, jobs[:1], tmp_path / "run")
    deck = tmp_path / "divider.sp"
    deck.write_text((CASES / "divider.sp").read_text().replace("scale=1", "scale=1.0"))
    with pytest.raises(RunnerError, match="deck changed"):
        quiet_run(with_bench(divider, bench, deck=deck), bench, jobs[:1], tmp_path / "run", resume=True)


# The cell netlist is included by path, so only its content tells the change.
def test_resume_with_a_changed_included_cell_fails(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(CASES, project / "tests" / "cases" / "runner")
    setup = runner.load_setup("tests/cases/runner/divider.toml", project)
    bench, jobs = runner.sweep_jobs(setup, "current")
    quiet_run(setup, bench, jobs[:1], tmp_path / "run")
    cell = project / "tests" / "cases" / "runner" / "divider.spice"
    cell.write_text(cell.read_text().replace("l=5", "l=6"))
    with pytest.raises(RunnerError, match="deck changed"):
        quiet_run(setup, bench, jobs[:1], tmp_path / "run", resume=True)


def test_expected_time_comes_from_the_last_run(divider, tmp_path):
    bench, jobs = runner.sweep_jobs(divider, "current")
    quiet_run(divider, bench, jobs[:1], tmp_path / "first")
    _, _, out = quiet_run(divider, bench, jobs[1:], tmp_path / "second")
    assert "expected" in out and "from run first" in out


def test_garbled_results_fail(tmp_path):
    results = tmp_path / runner.RESULTS
    results.write_text('{"job": "tt", "status": "done"\n')
    with pytest.raises(RunnerError, match="line 1: not a JSON record"):
        runner.read_results(results)
    results.write_text('{"job": "tt", "status": "done"}\n')
    with pytest.raises(RunnerError, match="a record needs"):
        runner.read_results(results)
    with pytest.raises(RunnerError, match="cannot read"):
        runner.read_results(tmp_path / "missing.jsonl")


# FAILED JOBS
# Each fails its job with the job, its folder and the line, and leaves no figure.

@pytest.mark.parametrize("post, message", [
    ("echo 'full_current_ua: 4'", "line 1: cannot read 'full_current_ua: 4'"),
    ("echo 'full_current_ua = 4'", "post.log gives no half_current_ua"),
    ("echo 'full_current_ua = four'", "full_current_ua is 'four', not a number"),
    ("echo 'half_current_ua = nan'; echo 'full_current_ua = 1'", "half_current_ua is nan"),
    ("cat $SIGNOFF_DIR/divider.txt $SIGNOFF_DIR/divider.txt", "line 4: full_current_ua is given twice"),
    ("echo 'no such file' >&2; exit 3", "post script exited with 3: 'no such file'"),
])
def test_bad_post_output_fails_the_job(divider, tmp_path, post, message):
    setup = with_bench(divider, "divider", post=post)
    job = Job("tt", divider.corners["tt"], (Point(27, 1.8),), 1, False)
    records, failed, _ = quiet_run(setup, "divider", [job], tmp_path / "run")
    assert [record["job"] for record in failed] == ["tt"]
    record = records["tt"]
    assert record["status"] == "failed" and record["points"] == []
    assert message in record["error"]
    assert "job tt in " + str(tmp_path / "run" / "tt") in record["error"]


def test_ngspice_error_fails_the_job(divider, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text((CASES / "divider.sp").read_text().replace("XDUT top mid 0 divider", "XDUT top mid 0 nosuchcell"))
    setup = with_bench(divider, "divider", deck=deck)
    job = Job("tt", divider.corners["tt"], (Point(27, 1.8),), 1, False)
    records, failed, _ = quiet_run(setup, "divider", [job], tmp_path / "run")
    assert failed and records["tt"]["status"] == "failed"
    assert "ngspice error in run.log line" in records["tt"]["error"]


def test_bench_without_post_script_fails(divider, tmp_path):
    setup = with_bench(divider, "divider", post="")
    job = Job("tt", divider.corners["tt"], (Point(27, 1.8),), 1, False)
    with pytest.raises(RunnerError, match="no post script"):
        quiet_run(setup, "divider", [job], tmp_path / "run")


# DASK
# A LocalCluster on the loopback interface stands in for a cluster.

def test_dask_cluster_gives_the_local_pool_figures(divider, tmp_path):
    bench, jobs = runner.sweep_jobs(divider, "current")
    _, samples = runner.montecarlo_jobs(divider, "half_current", samples=2)
    local, failed, _ = quiet_run(divider, bench, jobs + samples, tmp_path / "local", workers=2)
    assert not failed
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                  host="127.0.0.1", dashboard_address=None) as cluster:
        remote, failed, _ = quiet_run(divider, bench, jobs + samples, tmp_path / "dask", scheduler=cluster.scheduler_address)
    assert not failed
    assert sorted(remote) == sorted(local)
    for name in local:
        assert [point["figures"] for point in remote[name]["points"]] == [point["figures"] for point in local[name]["points"]]
