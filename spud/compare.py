import csv
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from spud.runner import RunnerError, read_figures, read_file, read_results

POINT = re.compile(r"(\w+) temp=(\S+) vdd=(\S+)")
OTHER_PLACE = re.compile(r"\w+(, .+)?")  # a corner alone, or a corner with the samples' statistic
SWEEP_TOLERANCE = 0.005
SAMPLE_TOLERANCE = 0.02


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Difference:
    what: str
    where: str
    runner: float
    signoff: float

    @property
    def relative(self):
        if self.signoff == 0:
            return 0.0 if self.runner == 0 else float("inf")
        return abs(self.runner - self.signoff) / abs(self.signoff)


# SIGNOFF'S VALUES

def read_values(path):
    try:
        lines = read_file(path).splitlines()
    except RunnerError as error:
        raise CompareError(str(error))
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise CompareError(f"{path}: does not start with the header row,where,value")

    values = {}
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) < 3:
            raise CompareError(f"{path}, line {line_number}: has {len(fields)} fields")
        row, where, value = fields[:3]
        match = POINT.fullmatch(where)
        if not match:
            if not OTHER_PLACE.fullmatch(where):
                raise CompareError(f"{path}, line {line_number}: cannot read the place '{where}'")
            continue
        try:
            key = (row, match[1], float(match[2]), float(match[3]))
            values[key] = float(value)
        except ValueError:
            raise CompareError(f"{path}, line {line_number}: value '{value}' or its place is no number") from None
    return values


def signoff_figures(folder):
    path = Path(folder) / "post.log"
    try:
        return read_figures(read_file(path), str(path))
    except RunnerError as error:
        raise CompareError(str(error))


def done_records(results):
    try:
        records = read_results(results)
    except RunnerError as error:
        raise CompareError(str(error))
    failed = sorted(name for name, record in records.items() if record["status"] != "done")
    if failed:
        raise CompareError(f"jobs {', '.join(failed)} failed, so the run has no figures to compare")
    if not records:
        raise CompareError(f"{results} holds no jobs")
    return records


# SWEEP
# Every value that signoff gives for a row of the run's bench at a point of
# the run is compared, and every point of the run must have one.

def compare_sweep(records, values, row_figures):
    differences = []
    for record in records.values():
        for point in record["points"]:
            found = 0
            for (row, corner, temp, vdd), value in values.items():
                if corner != record["corner"] or temp != point["temp"] or vdd != point["vdd"]:
                    continue
                figure = row_figures.get(row)
                if figure is None:
                    continue
                if figure not in point["figures"]:
                    raise CompareError(f"job {record['job']} gives no {figure} at temp={temp:g} vdd={vdd:g}")
                found += 1
                differences.append(Difference(row, f"{corner} temp={temp:g} vdd={vdd:g}",
                                              point["figures"][figure], value))
            if not found:
                raise CompareError(f"signoff gives no value at {record['corner']} temp={point['temp']:g} "
                                   f"vdd={point['vdd']:g}, a point of job {record['job']}")
    return differences


# MISMATCH SAMPLES
# signoff keeps each sample's post script output in its own folder, under the
# job's name.

def compare_samples(records, signoff_bench_folder, figure="pass_margin"):
    ours, theirs, passes = [], [], [0, 0]
    for name, record in sorted(records.items()):
        if not record.get("mismatch"):
            raise CompareError(f"job {name} is no mismatch sample")
        figures = record["points"][0]["figures"]
        reference = signoff_figures(Path(signoff_bench_folder) / name)
        for source, target in ((figures, ours), (reference, theirs)):
            if figure not in source or "pass" not in source:
                raise CompareError(f"sample {name} lacks {figure} or pass on one side")
            target.append(source[figure])
        passes[0] += int(figures["pass"])
        passes[1] += int(reference["pass"])
    if len(ours) < 2:
        raise CompareError(f"{len(ours)} samples, a deviation needs two at least")
    where = f"{len(ours)} samples"
    return passes, [
        Difference(f"mean {figure}", where, statistics.fmean(ours), statistics.fmean(theirs)),
        Difference(f"deviation {figure}", where, statistics.stdev(ours), statistics.stdev(theirs)),
    ]


# VERDICT

def judge(differences, tolerance):
    if not differences:
        raise CompareError("nothing was compared")
    worst = max(differences, key=lambda difference: difference.relative)
    return worst, [difference for difference in differences if difference.relative > tolerance]
