"""Ctrl-C during a characterisation: the ngspice runs stop, the scripts that ended are stored and the
rerun reuses them.

inv_1 at tt_025C_1v80 is characterised from a three by three grid with one refinement pass, so that
a run is short and has stages on both sides of a pass boundary. The refinement stops at that cap
with the arc short of the bound, so the arc and the cell are left out; the report gives every
group's grid and largest centre error, and the store every simulated measure.
"""

import json
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def config(tmp_path_factory):
    text = (ROOT / "config" / "library.toml").read_text()
    for old, new in (("base_points = 6\n", "base_points = 3\n"), ("max_passes = 24\n", "max_passes = 1\n")):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path_factory.mktemp("config") / "library.toml"
    path.write_text(text)
    return path


def command(config, build):
    return [sys.executable, "-m", "sourceslew.cli", "characterise", "--config", str(config), "--cells", "inv_1",
            "--corners", CORNER, "--workers", "1", "--build", str(build), "--out", str(build / "lib"),
            "--sample-out", str(build / "sample")]


def ngspice_under(folder):
    """Processes whose working folder lies under `folder`."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)):
            found.append(entry.name)
    return found


def interrupt(config, build, stage, number):
    """Start the run, send `number` once the stage has started, and return (status, stderr)."""
    # a shell without job control starts its background jobs with SIGINT ignored, which the child would
    # inherit; Ctrl-C at a terminal finds it at its default
    process = subprocess.Popen(command(config, build), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    lines = []
    for line in process.stderr:
        lines.append(line)
        if f" {stage}: " in line:
            break
    assert process.poll() is None, "the run ended before it could be interrupted:\n" + "".join(lines)
    process.send_signal(number)
    _, rest = process.communicate()
    return process.returncode, "".join(lines) + rest


def report(stdout):
    """The corner's report without the lines of times, counts of reused points and processes."""
    skipped = ("  simulated points", "  ngspice transient time", "  model loads", " model loads of ")
    return [line for line in stdout.splitlines() if not line.startswith(skipped) and " model loads " not in line]


def counts(run):
    """The last progress line's planned points, the report's simulated points and the sum of its parts."""
    planned = [int(line.split(" reused of ")[1].split()[0]) for line in run.stderr.splitlines() if " reused of " in line]
    found = re.search(r"simulated points (\d+) \(run (\d+), reused (\d+), pre-run (\d+), DC check (\d+), "
                      r"quarter-step repeats (\d+);", run.stdout)
    assert planned and found, run.stderr + run.stdout
    total, *parts = (int(value) for value in found.groups())
    return planned[-1], total, sum(parts)


def stored(build):
    rows = {}
    for path in (build / "char" / CORNER).glob("*/worker*.jsonl"):
        for line in path.read_text().splitlines():
            row = json.loads(line)
            rows[row["key"]] = row["values"]
    return rows


def test_an_interrupt_after_a_pass_boundary_keeps_the_passes_that_ended(config, tmp_path):
    whole = subprocess.run(command(config, tmp_path / "whole"), capture_output=True, text=True)
    assert whole.returncode == 0, whole.stderr
    assert "pass1: " in whole.stderr and "A-Y-negative_unate: " in whole.stdout
    planned, total, parts = counts(whole)
    assert planned == total == parts

    build = tmp_path / "cut"
    status, stderr = interrupt(config, build, "pass1", signal.SIGINT)
    assert status == 130, stderr
    assert "Traceback" not in stderr
    assert stderr.strip().splitlines()[-1].startswith(f"sourceslew: interrupted at {CORNER} pass1;")
    assert ngspice_under(build) == []
    kept = stored(build)
    assert kept and set(kept) < set(stored(tmp_path / "whole"))

    # the rerun takes up the DC check, the pre-run, pass 0 and its midpoints, and ends as the whole run
    rerun = subprocess.run(command(config, build), capture_output=True, text=True)
    assert rerun.returncode == 0, rerun.stderr
    timing = sum(1 for values in kept.values() if len(values) == 1 and "first" in values[0])
    reused = int(rerun.stdout.split("reused ")[1].split(",")[0])
    assert reused == timing > 0
    planned, total, parts = counts(rerun)
    assert planned == total == parts
    assert report(rerun.stdout) == report(whole.stdout)
    assert stored(build) == stored(tmp_path / "whole")


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP])
def test_a_kill_stops_the_ngspice_runs_too(config, tmp_path, number):
    status, stderr = interrupt(config, tmp_path / "killed", "DC check and fanout", number)
    assert status == 130 and "Traceback" not in stderr
    assert stderr.strip().splitlines()[-1].startswith(f"sourceslew: interrupted at {CORNER} DC check and fanout;")
    assert ngspice_under(tmp_path / "killed") == []
