"""Ctrl-C during a characterisation: the ngspice runs stop, the points stored so far are reused."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from sourceslew.liberty.model import Cell, Header, Library, Pin, Table, TimingGroup
from sourceslew.liberty.writer import write_library

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))
              for edge in ("rise", "fall")}
CORNER = "tt_025C_1v80"


def sample(folder):
    """An inv_1 sample library with an 8 by 8 grid, 128 timing points in one deck."""
    index_1 = [5e-12, 1e-11, 2e-11, 5e-11, 1e-10, 2e-10, 4e-10, 7.5e-10]
    index_2 = [5e-16, 1e-15, 2e-15, 5e-15, 1e-14, 2e-14, 4e-14, 7e-14]
    values = [[1e-11 * (row + 1) + 1e-12 * column for column in range(8)] for row in range(8)]
    tables = {name: Table(index_1, index_2, values)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    pins = [Pin("A", "input", 2e-15, 2e-15, 2e-15),
            Pin("Y", "output", function="!A", max_capacitance=7e-14,
                timing=[TimingGroup("A", "negative_unate", **tables)])]
    header = Header("sample", CORNER, 1.0, 1.8, 25.0, THRESHOLDS, 1.0, 7.5e-10, ["test library"])
    folder.mkdir(parents=True)
    write_library(Library(header, [Cell("sky130_fd_sc_hd__inv_1", 3.7536, pins)]),
                  folder / f"sourceslew_hd_sample_{CORNER}.lib")


def command(tmp_path, build):
    return [sys.executable, "-m", "sourceslew.cli", "characterise", "--cells", "inv_1", "--corners", CORNER,
            "--replay", str(tmp_path / "replay"), "--workers", "1", "--build", str(tmp_path / build),
            "--sample-out", str(tmp_path / build / "lib")]


def points_done(build):
    total = 0
    for log in (build / "run" / CORNER / "replay").glob("*/w*/run.log"):
        total += sum(1 for line in log.read_text(errors="replace").splitlines()
                     if line.startswith("@point ") and line.endswith(" end"))
    return total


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


def interrupt(tmp_path, build_name, number):
    """Start the replay, send `number` part way through its timing deck, and return (status, stderr)."""
    build = tmp_path / build_name
    process = subprocess.Popen(command(tmp_path, build_name), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    # no time limit: the run ends on its own, and on a loaded core its pre-run may take minutes
    while points_done(build) < 21 and process.poll() is None:
        time.sleep(0.05)
    assert process.poll() is None, "the run ended before it could be interrupted"
    process.send_signal(number)
    _, stderr = process.communicate()
    return process.returncode, stderr


def library_text(build):
    text = (build / "lib" / f"sourceslew_hd_sample_{CORNER}.lib").read_text()
    return "\n".join(line for line in text.splitlines() if "made by:" not in line)


def test_interrupt_stores_points_and_the_rerun_reuses_them(tmp_path):
    sample(tmp_path / "replay")

    # uninterrupted reference
    whole = subprocess.run(command(tmp_path, "whole"), capture_output=True, text=True)
    assert whole.returncode == 0, whole.stderr

    # interrupted part way through the timing deck
    build = tmp_path / "cut"
    status, stderr = interrupt(tmp_path, "cut", signal.SIGINT)
    assert status == 130
    assert "Traceback" not in stderr
    last = stderr.strip().splitlines()[-1]
    assert last.startswith(f"sourceslew: interrupted at {CORNER} replay;")
    assert ngspice_under(build) == []
    stored = sum(len(path.read_text().splitlines()) - 1 for path in (build / "char").glob("*/*/worker*.csv"))
    # every ended block but the quarter-step repeat, which is no table point
    assert 20 <= stored < 128
    assert not (build / "lib" / f"sourceslew_hd_sample_{CORNER}.lib").exists()

    # the rerun takes up the stored points and writes the same library
    rerun = subprocess.run(command(tmp_path, "cut"), capture_output=True, text=True)
    assert rerun.returncode == 0, rerun.stderr
    assert f"reused {stored}," in rerun.stdout
    assert library_text(build) == library_text(tmp_path / "whole")


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP])
def test_a_kill_stops_the_ngspice_runs_too(tmp_path, number):
    sample(tmp_path / "replay")
    status, stderr = interrupt(tmp_path, "killed", number)
    assert status == 130 and "Traceback" not in stderr
    assert stderr.strip().splitlines()[-1].startswith(f"sourceslew: interrupted at {CORNER} replay;")
    assert ngspice_under(tmp_path / "killed") == []
