import os
import re
import shlex
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
SCHEMATIC = ROOT / "build" / "netlist" / "flip_switch.spice"
BARE = ROOT / "build" / "netlist" / "flip_switch_bare.spice"
TIMEOUT = 600  # seconds, only a guard against a hung run

FIGURE = re.compile(r"(\w+) = (\S+)")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted")


@dataclass
class Run:
    folder: Path
    log: str
    figures: dict  # name to float, or to the printed text where it is no number
    errors: list


def library():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, the benches need the sky130A kit"
    path = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert path.is_file(), f"no sky130 library at {path}, check PDK_ROOT"
    return path


# The kit's library sections take nominal RC with every process but ll and
# hh, so a low or high RC corner names the section's files one by one, as
# signoff does.
def models(process, rc):
    if rc is None:
        return [f".lib {library()} {process}"]
    kit = library().parent
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{rc}.spice",
        f"continuous/parameters_cap_{rc}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rc}__cap_{rc}.spice",
        f"rescap/res_{rc}__cap_{rc}__lin.spice",
    ]
    for name in files:
        assert (kit / name).is_file(), f"the kit has no {name}"
    switches = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                                "process_mc_factor=1", "mismatch_factor=1")]
    return switches + [f".include {kit / name}" for name in files]


def netlists():
    for path in (SCHEMATIC, BARE):
        assert path.is_file(), f"{path} missing, run make netlists"


# RUN FILE
# Laid out in the order of signoff's corner runs: models, temperature, supply,
# the cell, then the deck without its title line.

def compose(deck, cell, temp, vdd, process="tt", rc=None):
    body = deck.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    lines = [
        f"* {deck.stem} on {cell.name if cell else 'kit devices'}",
        *models(process, rc),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {cell}" if cell else "",
        body,
    ]
    return "\n".join(lines) + "\n"


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            figures[match[1]] = match[2]
    return figures


# NGSPICE

def run_bench(deck, cell, folder, temp=27, vdd=1.8, process="tt", rc=None, timeout=TIMEOUT):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlists()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(compose(deck, cell, temp, vdd, process, rc))

    # ngspice reads $ROOT in the decks' nested includes from the environment.
    # A run past the timeout raises TimeoutExpired, which fails the test.
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
        env={**os.environ, "ROOT": str(ROOT)},
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode:
        errors.append(f"ngspice exit code {result.returncode}")
    return Run(folder, log, read_figures(result.stdout), errors)


# POST SCRIPT
# Taken from the sign-off configuration and run as signoff runs it, from the
# project root with SIGNOFF_DIR naming the run folder.

def post_command(bench, configuration="flip_switch"):
    config = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())
    return next(entry["post"] for entry in config["bench"] if entry["name"] == bench)


def run_command(command, folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run(
        ["bash", "-e", "-o", "pipefail", "-c", command],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=TIMEOUT,
    )


def run_post(bench, folder, configuration="flip_switch", options=()):
    return run_command(" ".join([post_command(bench, configuration), *map(shlex.quote, map(str, options))]), folder)
