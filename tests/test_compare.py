import json
from pathlib import Path

import pytest

from spud.compare import (SAMPLE_TOLERANCE, SWEEP_TOLERANCE, CompareError, Difference, compare_samples, compare_sweep,
                          done_records, judge, read_values)

HEADER = "row,where,value,unit,netlist\n"
ROWS = {"vflip_ratio": "vflip_ratio", "charge_ratio": "charge_ratio"}


def record(job, corner, points, mismatch=False, status="done"):
    return {"job": job, "bench": "drive", "bench_sha": "0", "deck_sha": "0", "status": status, "seed": 1,
            "mismatch": mismatch, "cpu_seconds": 1.0, "corner": corner,
            "points": [{"temp": temp, "vdd": vdd, "figures": figures} for temp, vdd, figures in points]}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return read_values(path)


# SWEEP

def test_values_read_points_and_pass_over_other_places(tmp_path):
    read = values(tmp_path, "vflip_ratio,ss_low temp=-40 vdd=1.62,0.62,,schematic\n"
                            'yield,"ss_low, mean of 40 samples",1.0,,schematic\n'
                            "charge_model_check,tt,14.7,%,schematic\n")
    assert read == {("vflip_ratio", "ss_low", -40.0, 1.62): 0.62}


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(CompareError, match="cannot read the place"):
        values(tmp_path, "vflip_ratio,ss_low at -40 C,0.62,,schematic\n")
    with pytest.raises(CompareError, match="no number"):
        values(tmp_path, "vflip_ratio,ss_low temp=-40 vdd=1.62,high,,schematic\n")
    with pytest.raises(CompareError, match="cannot read"):
        read_values(tmp_path / "missing.csv")
    (tmp_path / "headless.csv").write_text("vflip_ratio,tt,0.6\n")
    with pytest.raises(CompareError, match="header"):
        read_values(tmp_path / "headless.csv")


def test_just_inside_and_just_past_half_a_percent(tmp_path):
    reference = values(tmp_path, "vflip_ratio,ss_low temp=-40 vdd=1.62,0.6,,schematic\n"
                                 "charge_ratio,ss_low temp=-40 vdd=1.62,0.4,,schematic\n")
    inside = {"ss_low": record("ss_low", "ss_low", [(-40, 1.62, {"vflip_ratio": 0.6029, "charge_ratio": 0.3981})])}
    differences = compare_sweep(inside, reference, ROWS)
    assert len(differences) == 2
    assert max(difference.relative for difference in differences) <= SWEEP_TOLERANCE

    for vflip, charge in ((0.6031, 0.4), (0.6, 0.3979)):
        past = {"ss_low": record("ss_low", "ss_low", [(-40, 1.62, {"vflip_ratio": vflip, "charge_ratio": charge})])}
        assert max(difference.relative for difference in compare_sweep(past, reference, ROWS)) > SWEEP_TOLERANCE


def test_point_that_signoff_lacks_fails(tmp_path):
    reference = values(tmp_path, "vflip_ratio,ss_low temp=-40 vdd=1.62,0.6,,schematic\n")
    run = {"ss_low": record("ss_low", "ss_low", [(-40, 1.62, {"vflip_ratio": 0.6}), (125, 1.98, {"vflip_ratio": 0.6})])}
    with pytest.raises(CompareError, match="signoff gives no value at ss_low temp=125 vdd=1.98"):
        compare_sweep(run, reference, ROWS)


def test_figure_that_the_run_lacks_fails(tmp_path):
    reference = values(tmp_path, "charge_ratio,ss_low temp=-40 vdd=1.62,0.4,,schematic\n")
    run = {"ss_low": record("ss_low", "ss_low", [(-40, 1.62, {"vflip_ratio": 0.6})])}
    with pytest.raises(CompareError, match="gives no charge_ratio"):
        compare_sweep(run, reference, ROWS)


def test_failed_job_fails_the_comparison(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(record("tt", "tt", [], status="failed")) + "\n")
    with pytest.raises(CompareError, match="jobs tt failed"):
        done_records(path)


# SAMPLES

def signoff_sample(folder, name, margin, passed=1):
    (folder / name).mkdir(parents=True)
    (folder / name / "post.log").write_text(f"pass = {passed}\npass_margin = {margin}\n")


def test_samples_compare_mean_and_deviation(tmp_path):
    run = {}
    for index, (ours, theirs) in enumerate(((0.030, 0.0300), (0.032, 0.0320), (0.034, 0.0345)), start=1):
        name = f"ss_low_sample_{index}"
        run[name] = record(name, "ss_low", [(-40, 1.62, {"pass": 1, "pass_margin": ours})], mismatch=True)
        signoff_sample(tmp_path, name, theirs)
    passes, (mean, deviation) = compare_samples(run, tmp_path)
    assert passes == [3, 3]
    assert mean.runner == pytest.approx(0.032) and mean.signoff == pytest.approx(0.0321667, rel=1e-5)
    assert mean.relative < SAMPLE_TOLERANCE
    assert deviation.relative > SAMPLE_TOLERANCE  # 0.002 against 0.0022546


def test_sample_that_signoff_lacks_fails(tmp_path):
    run = {"ss_low_sample_1": record("ss_low_sample_1", "ss_low", [(-40, 1.62, {"pass": 1, "pass_margin": 0.03})],
                                     mismatch=True)}
    with pytest.raises(CompareError, match="cannot read"):
        compare_samples(run, tmp_path)
    signoff_sample(tmp_path, "ss_low_sample_1", "garbled")
    with pytest.raises(CompareError, match="not a number"):
        compare_samples(run, tmp_path)


# VERDICT

def test_worst_difference_in_both_orders():
    small = Difference("vflip_ratio", "tt temp=27 vdd=1.8", 0.6001, 0.6)
    large = Difference("charge_ratio", "tt temp=27 vdd=1.8", 0.403, 0.4)
    for differences in ([small, large], [large, small]):
        worst, over = judge(differences, SWEEP_TOLERANCE)
        assert worst is large and over == [large]


def test_zero_against_zero_and_against_a_value():
    assert Difference("drift", "tt", 0.0, 0.0).relative == 0
    assert Difference("drift", "tt", 1e-9, 0.0).relative == float("inf")
    with pytest.raises(CompareError, match="nothing was compared"):
        judge([], SWEEP_TOLERANCE)
