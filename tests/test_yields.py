import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from spud.yields import YieldError, clopper_pearson_lower, margin_yield, power_of_ten, sample_margin, upper_tail_log10, yield_figures

ROOT = Path(__file__).resolve().parents[1]
VFLIP_MIN, CHARGE_MAX = 0.60, 0.45


# CLOPPER-PEARSON
# Hand values: with every sample passing the bound is 0.05 to the power 1/n,
# and 39 of 40 solves p^40 + 40 p^39 (1 - p) = 0.05.

def test_all_forty_pass():
    assert clopper_pearson_lower(40, 40) == pytest.approx(0.05 ** (1 / 40), abs=1e-9)
    assert clopper_pearson_lower(40, 40) == pytest.approx(0.92784, abs=1e-5)


def test_thirty_nine_of_forty_pass():
    bound = clopper_pearson_lower(40, 39)
    assert bound == pytest.approx(0.88681, abs=1e-5)
    assert bound ** 40 + 40 * bound ** 39 * (1 - bound) == pytest.approx(0.05, abs=1e-9)


def test_two_hundred_pass_and_none_pass():
    assert clopper_pearson_lower(200, 200) == pytest.approx(0.98513, abs=1e-5)
    assert clopper_pearson_lower(40, 0) == 0.0


def test_impossible_counts_fail():
    with pytest.raises(YieldError):
        clopper_pearson_lower(40, 41)
    with pytest.raises(YieldError):
        clopper_pearson_lower(0, 0)


# MARGINS

def test_smaller_margin_in_both_orders():
    # vflip 5% over its limit, charge 2% under
    assert sample_margin(0.63, 0.441, VFLIP_MIN, CHARGE_MAX) == pytest.approx(0.02)
    # vflip 2% over, charge 5% under
    assert sample_margin(0.612, 0.4275, VFLIP_MIN, CHARGE_MAX) == pytest.approx(0.02)
    # each just past its limit
    assert sample_margin(0.5999, 0.40, VFLIP_MIN, CHARGE_MAX) < 0
    assert sample_margin(0.62, 0.4501, VFLIP_MIN, CHARGE_MAX) < 0


def test_mean_just_above_and_just_below_zero():
    above = [0.0001 + step for step in (-0.01, 0.01, -0.02, 0.02)]
    below = [-0.0001 + step for step in (-0.01, 0.01, -0.02, 0.02)]
    mean, deviation, probability, fail_log10 = margin_yield(above)
    assert mean == pytest.approx(0.0001) and 0.5 < probability < 0.51
    assert probability + 10 ** fail_log10 == pytest.approx(1)
    _, _, probability, _ = margin_yield(below)
    assert 0.49 < probability < 0.5


def test_margin_yield_by_hand():
    # mean 3%, deviation 1%, so three deviations: 0.99865
    mean, deviation, probability, fail_log10 = margin_yield([0.02, 0.03, 0.04])
    assert (mean, deviation) == pytest.approx((0.03, 0.01))
    assert probability == pytest.approx(0.998650, abs=1e-6)
    assert 10 ** fail_log10 == pytest.approx(1.3499e-3, rel=1e-3)


def test_tail_far_out_where_a_float_underflows():
    # 40 deviations: exp(-800) / (40 sqrt(2 pi)) is 10^-349.44
    assert upper_tail_log10(40) == pytest.approx(-349.44, abs=0.01)
    # the series against erfc where both hold
    assert upper_tail_log10(30) == pytest.approx(math.log10(0.5 * math.erfc(30 / math.sqrt(2))), abs=1e-4)
    assert power_of_ten(-349.44) == "3.63e-350"


def test_equal_or_single_margins_fail():
    with pytest.raises(YieldError, match="same margin"):
        margin_yield([0.03, 0.03])
    with pytest.raises(YieldError, match="two at least"):
        margin_yield([0.03])


# RESULT FILES

def sample(name, vflip, charge, status="done"):
    margin = sample_margin(vflip, charge, VFLIP_MIN, CHARGE_MAX)
    figures = {"vflip_ratio": vflip, "charge_ratio": charge, "pass": 1 if margin >= 0 else 0}
    return {"job": name, "bench": "drive", "bench_sha": "0", "deck_sha": "0", "status": status, "seed": 1,
            "mismatch": True, "cpu_seconds": 1.0, "error": None,
            "points": [] if status == "failed" else [{"temp": -40, "vdd": 1.62, "figures": figures}]}


def write(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def test_run_of_forty_with_one_fail(tmp_path):
    records = [sample(f"ss_low_sample_{index}", 0.62 + index * 1e-4, 0.40) for index in range(1, 40)]
    records.append(sample("ss_low_sample_40", 0.598, 0.40))
    result = yield_figures(write(tmp_path / "results.jsonl", records), VFLIP_MIN, CHARGE_MAX)
    assert (result.samples, result.passes) == (40, 39)
    assert result.lower_bound == pytest.approx(0.88681, abs=1e-5)
    assert 0 < result.margin_yield < 1


def test_failed_sample_makes_the_yield_undecided(tmp_path):
    records = [sample("a", 0.62, 0.40), sample("b", 0.63, 0.40), sample("c", 0, 0, status="failed")]
    with pytest.raises(YieldError, match="1 samples failed to run"):
        yield_figures(write(tmp_path / "results.jsonl", records), VFLIP_MIN, CHARGE_MAX)


def test_pass_that_disagrees_with_the_margin_fails(tmp_path):
    records = [sample("a", 0.62, 0.40), sample("b", 0.63, 0.40)]
    records[1]["points"][0]["figures"]["pass"] = 0
    with pytest.raises(YieldError, match="has pass 0"):
        yield_figures(write(tmp_path / "results.jsonl", records), VFLIP_MIN, CHARGE_MAX)


def test_missing_and_garbled_result_files_fail(tmp_path):
    with pytest.raises(YieldError, match="cannot read"):
        yield_figures(tmp_path / "missing.jsonl", VFLIP_MIN, CHARGE_MAX)
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text(json.dumps(sample("a", 0.62, 0.40)) + "\n{\"job\": \n")
    with pytest.raises(YieldError, match="line 2: not a JSON record"):
        yield_figures(garbled, VFLIP_MIN, CHARGE_MAX)
    empty = tmp_path / "empty.jsonl"
    empty.write_text("")
    with pytest.raises(YieldError, match="no samples"):
        yield_figures(empty, VFLIP_MIN, CHARGE_MAX)


def test_yield_command_prints_the_figures_and_fails_on_a_missing_run(tmp_path):
    write(tmp_path / "results.jsonl", [sample("a", 0.62, 0.40), sample("b", 0.63, 0.40)])
    done = subprocess.run([sys.executable, "-m", "spud", "yield", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["passes"] == "2" and lines["run"] == str(tmp_path)
    assert float(lines["yield_lower_bound"]) == pytest.approx(math.sqrt(0.05), abs=1e-5)

    missing = subprocess.run([sys.executable, "-m", "spud", "yield", str(tmp_path / "none")], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr
