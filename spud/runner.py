import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from spud.spec import SpecError, read_text, read_toml

# ngspice reads these at start-up, as in signoff's runs, so that a point run by
# both is composed alike. One thread per run, because the pool takes the cores.
SPICE_INIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"(\w+) = (\S+)")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted")
ALTERED = re.compile(r"^\s*alterparam\s+(\w+)\s*=", re.IGNORECASE)
RESULTS = "results.jsonl"
RECORD_KEYS = ("job", "bench", "bench_sha", "deck_sha", "status", "seed", "cpu_seconds", "points")


class RunnerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str | None = None
    cap: str | None = None


@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float

    @property
    def folder(self):
        return f"temp_{self.temp:g}_vdd_{self.vdd:g}"


@dataclass(frozen=True)
class Job:
    name: str
    corner: Corner
    points: tuple
    seed: int
    mismatch: bool


@dataclass(frozen=True)
class Setup:
    root: Path
    config: Path
    corners: dict        # name to Corner
    benches: dict        # name to (deck path, post command or None)
    cells: tuple         # schematic netlists
    rows: tuple          # the specification's rows, as read


# CONFIGURATION
# The runner reads signoff's own configuration, so that its corners, cells,
# benches and post scripts are the ones that signoff runs.

# The project's own readers, with their errors passed on as the runner's
def read_file(path):
    try:
        return read_text(path)
    except SpecError as error:
        raise RunnerError(str(error)) from None


def read_config_file(path):
    try:
        return read_toml(path)
    except SpecError as error:
        raise RunnerError(str(error)) from None


def number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RunnerError(f"{path}: {where} is {value!r}, not a number")
    return float(value)


def read_corner(path, entry):
    name = entry.get("name")
    process = entry.get("process")
    if not isinstance(name, str) or not isinstance(process, str):
        raise RunnerError(f"{path}: a [[corner]] has no name or process")
    rc = {}
    for key in ("res", "cap"):
        value = entry.get(key)
        if value is not None and not isinstance(value, str):
            raise RunnerError(f"{path}: corner {name} has {key} {value!r}")
        rc[key] = value
    return Corner(name, process, number(path, f"corner {name} temp", entry.get("temp")),
                  number(path, f"corner {name} vdd", entry.get("vdd")), rc["res"], rc["cap"])


def load_setup(config, root="."):
    root = Path(root).resolve()
    config = Path(config)
    tables = [(config, read_config_file(root / config))]
    included = tables[0][1].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables.append((Path(name), read_config_file(root / name)))

    corners, benches, cells, rows = {}, {}, [], []
    for path, table in tables:
        for entry in table.get("corner", []):
            corner = read_corner(path, entry)
            corners[corner.name] = corner
        for entry in table.get("bench", []):
            deck = entry.get("deck")
            if not isinstance(entry.get("name"), str) or not isinstance(deck, str):
                raise RunnerError(f"{path}: a [[bench]] has no name or deck")
            benches[entry["name"]] = (root / deck, entry.get("post"))
        for entry in table.get("cell", []):
            schematic = entry.get("schematic")
            if not isinstance(schematic, str) or not schematic:
                raise RunnerError(f"{path}: cell {entry.get('name')} has no schematic")
            cells.append(root / schematic)
        rows.extend(table.get("spec", []))
    if not corners:
        raise RunnerError(f"{config}: no [[corner]] in the configuration or its includes")
    if not cells:
        raise RunnerError(f"{config}: no [[cell]]")
    return Setup(root, config, corners, benches, tuple(cells), tuple(rows))


def find_row(setup, name):
    for row in setup.rows:
        if row.get("name") == name:
            return row
    raise RunnerError(f"{setup.config}: no row {name}")


def row_bench(row):
    figure = row.get("figure", "")
    bench, _, name = figure.partition(".")
    if not name:
        raise RunnerError(f"row {row.get('name')} takes {figure!r}, not a bench's figure")
    return bench


def listed(value):
    return value if isinstance(value, list) else [value]


def row_corners(setup, row):
    names = row.get("corners", list(setup.corners))
    missing = [name for name in names if name not in setup.corners]
    if missing:
        raise RunnerError(f"row {row['name']} names corners {', '.join(missing)}, which the configuration lacks")
    return [setup.corners[name] for name in names]


def row_points(setup, row, corner):
    at = row.get("at", {})
    temps = [number(setup.config, f"row {row['name']} temp", value) for value in listed(at.get("temp", corner.temp))]
    vdds = [number(setup.config, f"row {row['name']} vdd", value) for value in listed(at.get("vdd", corner.vdd))]
    return tuple(Point(temp, vdd) for temp in temps for vdd in vdds)


def bench_rows(setup, bench):
    return {row["name"]: row["figure"].split(".", 1)[1] for row in setup.rows
            if isinstance(row.get("figure"), str) and row["figure"].startswith(f"{bench}.")}


def required_figures(setup, bench):
    return sorted(set(bench_rows(setup, bench).values()))


# JOBS
# A corner job steps its points inside one ngspice process. A per-point sweep
# and each mismatch sample take a process of their own.

def sweep_jobs(setup, row_name, per_point=False):
    row = find_row(setup, row_name)
    jobs = []
    for corner in row_corners(setup, row):
        points = row_points(setup, row, corner)
        if per_point:
            jobs.extend(Job(f"{corner.name}_{point.folder}", corner, (point,), 1, False) for point in points)
        else:
            jobs.append(Job(corner.name, corner, points, 1, False))
    return row_bench(row), jobs


def montecarlo_jobs(setup, row_name, samples=None, first_seed=1):
    row = find_row(setup, row_name)
    count = samples if samples is not None else row.get("samples")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RunnerError(f"row {row_name} gives no sample count, and none was asked for")
    jobs = []
    for corner in row_corners(setup, row):
        point = Point(corner.temp, corner.vdd)
        for seed in range(first_seed, first_seed + count):
            jobs.append(Job(f"{corner.name}_sample_{seed}", corner, (point,), seed, True))
    return row_bench(row), jobs


# MODELS
# A corner takes the kit library's section for its process. A low or high RC
# corner swaps that section's nominal resistor and capacitor files for its
# own, as signoff does, because the kit's sections tie RC to the process.

def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunnerError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(pdk) / LIBRARY
    if not path.is_file():
        raise RunnerError(f"{path} is missing, check PDK_ROOT")
    return path


def library_section(library, process):
    lines, inside = [], False
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:2] == [".endl", process]:
            return lines
        if inside:
            lines.append(line)
    raise RunnerError(f"{library} has no complete section .lib {process}")


def model_lines(library, corner, mismatch):
    folder = Path(library).parent
    swaps = {}
    if corner.res or corner.cap:
        res, cap = corner.res or "nom", corner.cap or "nom"
        typical = {"nom": "typical"}
        swaps = {
            "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
            "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
            "rescap/res_typical__cap_typical.spice":
                f"rescap/res_{typical.get(res, res)}__cap_{typical.get(cap, cap)}.spice",
            "rescap/res_typical__cap_typical__lin.spice":
                f"rescap/res_{typical.get(res, res)}__cap_{typical.get(cap, cap)}__lin.spice",
        }

    lines, swapped = [], set()
    for line in library_section(library, corner.process):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if name in swaps:
                swapped.add(name)
                name = swaps[name]
            path = folder / name
            if not path.is_file():
                raise RunnerError(f"corner {corner.name} needs {path}, which the kit lacks")
            lines.append(f".include {path}")
        elif words[0].lower() == ".param" and words[1].split("=")[0].upper() == "MC_MM_SWITCH":
            lines.append(f".param MC_MM_SWITCH={1 if mismatch else 0}")
        else:
            lines.append(line.strip())
    if set(swaps) - swapped:
        raise RunnerError(f"section {corner.process} of {library} does not name {', '.join(sorted(set(swaps) - swapped))}")
    if not any(line.startswith(".param MC_MM_SWITCH") for line in lines):
        raise RunnerError(f"section {corner.process} of {library} sets no MC_MM_SWITCH")
    return lines


# DECKS

def split_deck(path, root):
    lines = read_file(path).replace("$ROOT", str(root)).splitlines()[1:]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RunnerError(f"{path}: needs one .control section")
    netlist, control = lines[:starts[0]], lines[starts[0] + 1:ends[0]]
    for line in netlist:
        words = line.lower().split()
        if words[:1] == [".temp"] or (words[:1] == [".param"] and any(word.startswith("vdd=") for word in words)):
            raise RunnerError(f"{path}: sets '{line.strip()}', which the runner sets for each point")
    return netlist, control


def deck_parameters(netlist):
    values = {}
    for line in netlist:
        words = line.split("$")[0].split()
        if words[:1] == [".param"]:
            for word in words[1:]:
                name, _, value = word.partition("=")
                values[name.lower()] = value
    return values


# A point after the first restores every parameter that the control section
# alters, so that each point starts as the deck does.
def restored_parameters(path, netlist, control):
    values = deck_parameters(netlist)
    restored = []
    for line in control:
        match = ALTERED.match(line)
        if match and match[1].lower() not in [name for name, _ in restored]:
            name = match[1].lower()
            if name not in values or not values[name]:
                raise RunnerError(f"{path}: the control section alters {name}, which no .param line of the deck sets")
            restored.append((name, values[name]))
    return restored


def render_deck(setup, bench, job, folder, library=None):
    deck, _ = setup.benches[bench]
    netlist, control = split_deck(deck, setup.root)
    restored = restored_parameters(deck, netlist, control)
    first = job.points[0]
    corner = job.corner
    rc = f", res {corner.res}, cap {corner.cap}" if corner.res or corner.cap else ""
    lines = [
        f"* {bench} at {corner.name} ({corner.process}{rc}), job {job.name}",
        *model_lines(library or kit_library(), corner, job.mismatch),
        f".option seed={job.seed}",
        f".param temperature={first.temp:g}",
        ".temp {temperature}",
        f".param vdd={first.vdd:g}",
        *(f".include {cell}" for cell in setup.cells),
        *netlist,
        ".control",
    ]
    for index, point in enumerate(job.points):
        lines.append(f"cd {Path(folder) / point.folder}")
        if index:
            lines.append(f"alterparam temperature={point.temp:g}")
            lines.append(f"alterparam vdd={point.vdd:g}")
            lines.extend(f"alterparam {name}={value}" for name, value in restored)
            lines.append("reset")
        lines.extend(control)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# The files that a deck includes from the project, followed down, so that a
# changed cell or bench input changes the deck's hash. The kit's models are
# left out, because PDK_ROOT is fixed for a machine.
def project_includes(text, base, root, found=None):
    found = [] if found is None else found
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        path = (Path(base) / words[1].strip("\"'")).resolve()
        if not path.is_relative_to(root) or path in found:
            continue
        if not path.is_file():
            raise RunnerError(f"{path}, which a deck includes, is missing")
        found.append(path)
        project_includes(path.read_text(), path.parent, root, found)
    return found


def content_hash(text, root, base):
    digest = hashlib.sha256(text.encode())
    for path in project_includes(text, base, root):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def bench_key(setup, bench):
    deck, post = setup.benches[bench]
    text = "\n".join([Path(deck).read_text(), *(f".include {cell}" for cell in setup.cells), post or ""])
    return content_hash(text.replace("$ROOT", str(setup.root)), setup.root, Path(deck).parent)


# JOB RUN
# A worker runs ngspice and the post script of each point, and returns the
# record. Everything in it is plain data, so that Dask can carry it.

def run_process(command, cwd, log, env=None):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def read_figures(text, where):
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise RunnerError(f"{where}, line {line_number}: cannot read '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise RunnerError(f"{where}, line {line_number}: {match[1]} is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise RunnerError(f"{where}, line {line_number}: {match[1]} is {match[2]}")
        if match[1] in figures:
            raise RunnerError(f"{where}, line {line_number}: {match[1]} is given twice")
        figures[match[1]] = value
    return figures


def execute(task):
    folder = Path(task["folder"])
    seconds = 0.0
    points = []
    try:
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        code, used = run_process(["ngspice", "-b", "run.sp"], folder, folder / "run.log", environment)
        seconds += used
        log = (folder / "run.log").read_text(errors="replace")
        for line_number, line in enumerate(log.splitlines(), start=1):
            if SPICE_ERROR.search(line):
                raise RunnerError(f"job {task['job']} in {folder}: ngspice error in run.log line {line_number}: '{line.strip()}'")
        if code != 0:
            raise RunnerError(f"job {task['job']} in {folder}: ngspice exited with {code}, see run.log")

        for point in task["points"]:
            where = folder / point["folder"]
            command = task["post"].replace("$SIGNOFF_DIR", str(where))
            environment = dict(os.environ, SIGNOFF_DIR=str(where))
            code, used = run_process(["bash", "-e", "-o", "pipefail", "-c", command], task["root"],
                                     where / "post.log", environment)
            seconds += used
            text = (where / "post.log").read_text(errors="replace")
            if code != 0:
                last = (text.strip().splitlines() or ["no output"])[-1]
                raise RunnerError(f"job {task['job']} in {where}: post script exited with {code}: '{last}'")
            figures = read_figures(text, f"job {task['job']} in {where}, post.log")
            missing = [name for name in task["required"] if name not in figures]
            if missing:
                raise RunnerError(f"job {task['job']} in {where}: post.log gives no {', '.join(missing)}")
            points.append({"temp": point["temp"], "vdd": point["vdd"], "folder": str(where), "figures": figures})
        status, error = "done", None
    except (RunnerError, OSError) as failure:
        status, error, points = "failed", str(failure), []
    return {
        "job": task["job"],
        "bench": task["bench"],
        "bench_sha": task["bench_sha"],
        "deck_sha": task["deck_sha"],
        "corner": task["corner"],
        "seed": task["seed"],
        "mismatch": task["mismatch"],
        "status": status,
        "error": error,
        "cpu_seconds": round(seconds, 3),
        "points": points,
    }


# RESULTS

def read_results(path):
    records = {}
    for line_number, line in enumerate(read_file(path).splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise RunnerError(f"{path}, line {line_number}: not a JSON record") from None
        if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS):
            raise RunnerError(f"{path}, line {line_number}: a record needs {', '.join(RECORD_KEYS)}")
        if record["status"] not in ("done", "failed"):
            raise RunnerError(f"{path}, line {line_number}: status {record['status']!r}")
        records[record["job"]] = record  # a later record of a job replaces the earlier
    return records


def append_result(path, record):
    with open(path, "a") as stream:
        stream.write(json.dumps(record, sort_keys=True) + "\n")
        stream.flush()
        os.fsync(stream.fileno())


# The processor seconds per point of the newest other run of the same bench,
# deck and cells.
def expected_seconds(runs, current, key):
    candidates = sorted((path for path in Path(runs).glob(f"*/{RESULTS}") if path.parent != current),
                        key=lambda path: path.stat().st_mtime, reverse=True)
    for path in candidates:
        try:
            records = read_results(path).values()
        except RunnerError:
            continue
        done = [record for record in records if record["status"] == "done" and record["bench_sha"] == key]
        points = sum(len(record["points"]) for record in done)
        if points:
            return sum(record["cpu_seconds"] for record in done) / points, path.parent.name
    return None, None


# RUN

def prepare(setup, bench, jobs, folder, resume, library=None):
    if bench not in setup.benches:
        raise RunnerError(f"{setup.config}: no bench {bench}")
    deck, post = setup.benches[bench]
    if not post:
        raise RunnerError(f"bench {bench} has no post script, so its figures cannot come back")
    folder = Path(folder).resolve()
    results = folder / RESULTS
    if results.exists() and not resume:
        raise RunnerError(f"{folder} already holds a run; give --resume to go on with it, or another --run")
    done = read_results(results) if results.exists() else {}

    key = bench_key(setup, bench)
    required = required_figures(setup, bench)
    library = library or kit_library()
    tasks = []
    for job in jobs:
        job_folder = folder / job.name
        deck_text = render_deck(setup, bench, job, job_folder, library)
        deck_sha = content_hash(deck_text, setup.root, job_folder)
        record = done.get(job.name)
        if record and record["status"] == "done":
            if record["deck_sha"] != deck_sha:
                raise RunnerError(f"job {job.name}: its deck changed since {results} recorded it, start another --run")
            continue
        for point in job.points:
            (job_folder / point.folder).mkdir(parents=True, exist_ok=True)
        (job_folder / "run.sp").write_text(deck_text)
        (job_folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        tasks.append({
            "job": job.name,
            "bench": bench,
            "bench_sha": key,
            "deck_sha": deck_sha,
            "corner": job.corner.name,
            "seed": job.seed,
            "mismatch": job.mismatch,
            "folder": str(job_folder),
            "root": str(setup.root),
            "post": post,
            "required": required,
            "points": [{"temp": point.temp, "vdd": point.vdd, "folder": point.folder} for point in job.points],
        })
    return folder, tasks, len(jobs) - len(tasks)


def run(setup, bench, jobs, folder, workers=None, resume=False, scheduler=None, library=None, out=sys.stdout):
    from tqdm import tqdm

    folder, tasks, skipped = prepare(setup, bench, jobs, folder, resume, library)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / RESULTS
    results.touch()
    workers = workers or len(os.sched_getaffinity(0))

    # EXPECTED TIME
    points = sum(len(task["points"]) for task in tasks)
    per_point, source = expected_seconds(folder.parent, folder, tasks[0]["bench_sha"] if tasks else None)
    print(f"runner: {len(tasks)} jobs of {bench} ({points} points) to run in {folder}"
          + (f", {skipped} done before" if skipped else ""), file=out)
    if per_point is not None:
        total = per_point * points
        print(f"runner: expected {total:.0f} processor s, about {total / min(workers, max(len(tasks), 1)) / 60:.1f} min"
              f" on {workers} workers, from run {source}", file=out)
    else:
        print("runner: no earlier run of this deck, so no expected time", file=out)

    failed = []

    def keep(record):
        append_result(results, record)
        if record["status"] == "failed":
            failed.append(record)
            progress.write(f"runner: {record['error']}")
        progress.update()

    # A stop cancels the queued jobs and keeps those already running, which
    # the pool waits for in any case.
    previous = signal.signal(signal.SIGTERM, stop)
    try:
        with tqdm(total=len(tasks), unit="job", file=sys.stderr, disable=None) as progress, \
                Pool(workers, scheduler) as pool:
            futures = [pool.submit(task) for task in tasks]
            kept = set()
            try:
                for future in pool.completed(futures):
                    kept.add(future)
                    keep(future.result())
            except KeyboardInterrupt:
                print("runner: stopped, the running jobs finish and are kept, the queued ones are dropped", file=out)
                for future in futures:
                    future.cancel()
                for future in futures:
                    if future not in kept and not future.cancelled():
                        record = finished(future)
                        if record:
                            keep(record)
                raise
    finally:
        signal.signal(signal.SIGTERM, previous)
    return results, failed


def stop(number, frame):
    raise KeyboardInterrupt


# A worker that the stop reached too gives no record, and its job runs again
# on --resume.
def finished(future):
    try:
        return future.result()
    except BaseException:
        return None


# POOLS
# The local pool and a Dask client take the same tasks and give futures of
# the same records.

class Pool:
    def __init__(self, workers, scheduler=None):
        self.workers = workers
        self.scheduler = scheduler

    def __enter__(self):
        if self.scheduler:
            from distributed import Client

            self.client = Client(self.scheduler)
        else:
            self.client = ProcessPoolExecutor(max_workers=self.workers)
        return self

    def __exit__(self, *exception):
        if self.scheduler:
            self.client.close()
        else:
            self.client.shutdown(wait=True, cancel_futures=True)

    def submit(self, task):
        if self.scheduler:
            return self.client.submit(execute, task, pure=False)
        return self.client.submit(execute, task)

    def completed(self, futures):
        if self.scheduler:
            from distributed import as_completed as completed

            return completed(futures)
        return as_completed(futures)
