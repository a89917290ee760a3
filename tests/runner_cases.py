import dataclasses
import io
from pathlib import Path

from spud import runner

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = "signoff/adiabatic_channel.toml"


def quiet_run(setup, bench, jobs, folder, **options):
    out = io.StringIO()
    results, failed = runner.run(setup, bench, jobs, folder, out=out, **options)
    return runner.read_results(results), failed, out.getvalue()


def figures(records, job, index=0):
    return records[job]["points"][index]["figures"]


def with_bench(setup, name, deck=None, post=None):
    old_deck, old_post = setup.benches[name]
    benches = dict(setup.benches)
    benches[name] = (deck or old_deck, post if post is not None else old_post)
    return dataclasses.replace(setup, benches=benches)
