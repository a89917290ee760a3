import math
import statistics
from dataclasses import dataclass

from spud.runner import RunnerError, read_results

CONFIDENCE = 0.95


class YieldError(Exception):
    pass


@dataclass(frozen=True)
class YieldFigures:
    samples: int
    passes: int
    lower_bound: float      # one-sided Clopper-Pearson, at CONFIDENCE
    margin_mean: float
    margin_deviation: float
    margin_yield: float
    margin_fail_log10: float  # of 1 - margin_yield, which a float cannot hold far out in the tail


# CLOPPER-PEARSON
# The lower bound p solves P(X >= passes) = 1 - CONFIDENCE for X binomial in
# samples and p. That tail rises with p, so bisection finds it.

def binomial_upper_tail(samples, passes, probability):
    return sum(math.comb(samples, count) * probability ** count * (1 - probability) ** (samples - count)
               for count in range(passes, samples + 1))


def clopper_pearson_lower(samples, passes, confidence=CONFIDENCE):
    if samples < 1 or not 0 <= passes <= samples:
        raise YieldError(f"{passes} passes of {samples} samples")
    if passes == 0:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_upper_tail(samples, passes, middle) < 1 - confidence:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# MARGINS
# A sample's margin is the smaller relative margin of its two rows, as in the
# drive bench's pass_margin. The margins give a yield as the normal
# probability that the smaller margin stays above zero.

def sample_margin(vflip_ratio, charge_ratio, vflip_min, charge_max):
    return min(vflip_ratio / vflip_min - 1, 1 - charge_ratio / charge_max)


def margin_yield(margins):
    if len(margins) < 2:
        raise YieldError(f"{len(margins)} margins, a deviation needs two at least")
    mean = statistics.fmean(margins)
    deviation = statistics.stdev(margins)
    if deviation == 0:
        raise YieldError("every sample has the same margin, so the margins give no yield")
    score = mean / deviation
    return mean, deviation, 0.5 * math.erfc(-score / math.sqrt(2)), upper_tail_log10(score)


# Past 30 deviations erfc underflows, so the tail takes its asymptotic series,
# which is within 1e-5 of it there.
def upper_tail_log10(score):
    if score < 30:
        return math.log10(0.5 * math.erfc(score / math.sqrt(2)))
    series = 1 - score ** -2 + 3 * score ** -4
    return (-score ** 2 / 2 - math.log(score * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def power_of_ten(log10):
    exponent = math.floor(log10)
    return f"{10 ** (log10 - exponent):.2f}e{exponent}"


# RUN

def yield_figures(results_path, vflip_min, charge_max):
    try:
        records = read_results(results_path)
    except RunnerError as error:
        raise YieldError(str(error))
    if not records:
        raise YieldError(f"{results_path} holds no samples")

    failed = sorted(name for name, record in records.items() if record["status"] != "done")
    if failed:
        raise YieldError(f"{len(failed)} samples failed to run ({', '.join(failed[:5])}), so the yield is undecided")
    passes, margins = 0, []
    for name, record in sorted(records.items()):
        if not record.get("mismatch"):
            raise YieldError(f"{results_path}: job {name} is no mismatch sample")
        if len(record["points"]) != 1:
            raise YieldError(f"{results_path}: sample {name} has {len(record['points'])} points, not one")
        figures = record["points"][0]["figures"]
        for needed in ("vflip_ratio", "charge_ratio", "pass"):
            if needed not in figures:
                raise YieldError(f"{results_path}: sample {name} has no {needed}")
        margin = sample_margin(figures["vflip_ratio"], figures["charge_ratio"], vflip_min, charge_max)
        if figures["pass"] not in (0, 1) or (figures["pass"] == 1) != (margin >= 0):
            raise YieldError(f"{results_path}: sample {name} has pass {figures['pass']:g} with a margin of {margin:.5f}")
        passes += int(figures["pass"])
        margins.append(margin)

    mean, deviation, probability, fail_log10 = margin_yield(margins)
    return YieldFigures(len(margins), passes, clopper_pearson_lower(len(margins), passes),
                        mean, deviation, probability, fail_log10)


def yield_lines(figures, folder):
    return [
        f"samples = {figures.samples}",
        f"passes = {figures.passes}",
        f"yield_lower_bound = {figures.lower_bound:.5f}",
        f"margin_mean_pct = {figures.margin_mean * 100:.4f}",
        f"margin_deviation_pct = {figures.margin_deviation * 100:.4f}",
        f"margin_deviations = {figures.margin_mean / figures.margin_deviation:.2f}",
        f"margin_yield = {figures.margin_yield:.6f}",
        f"margin_fail = {power_of_ten(figures.margin_fail_log10)}",
        f"run = {folder}",
    ]
