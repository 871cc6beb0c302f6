"""The side-state spread in reports/characterise.txt against a second simulation of its own deck.

signoff brackets a group between its states at its own points only, so the reported spread of
a21oi_1 B1 to Y at tt_025C_1v80 is simulated again here: one deck written out in full, with B1
falling in 5 ps (20% to 80%) into 0.5 fF in each of the three states, and delays measured from
50% of B1 to 50% of Y.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
STATES = {"A11A20": (1.8, 0.0), "A10A20": (0.0, 0.0), "A10A21": (0.0, 1.8)}


def reported():
    """(fastest, slowest) in ps of B1 to Y cell_rise at tt_025C_1v80, from the committed report."""
    text = (ROOT / "reports" / "characterise.txt").read_text()
    corner = text[text.index("corner tt_025C_1v80"):text.index("corner ss_n40C_1v20")]
    group = corner[corner.index("B1-Y-negative_unate"):]
    found = re.search(r"cell_rise: the fastest lies up to ([0-9.]+)% below the slowest \(([0-9.]+) against "
                      r"([0-9.]+) ps at 5 ps, 0\.5 fF\)", group)
    assert found, "the report gives no spread of B1 to Y cell_rise at 5 ps and 0.5 fF"
    return float(found.group(2)), float(found.group(3)), float(found.group(1))


def deck(kit):
    lines = ["* a21oi_1 B1 falling in each side state, second simulation",
             f'.lib "{kit.models}" tt', '.include "cell.spice"', ".temp 25",
             "VPWR vpwr 0 1.8", "VPB vpb 0 1.8", "VGND vgnd 0 0", "VNB vnb 0 0",
             "VB1 b1 0 PWL(0 1.8 20p 1.8 28.3333333333p 0)", "VA1 a1 0 0", "VA2 a2 0 0",
             "XDUT a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_1", "CL y 0 0.5f", ".control"]
    for name, (a1, a2) in STATES.items():
        lines += [f"alter va1 dc {a1}", f"alter va2 dc {a2}", "tran 0.02p 600p",
                  f"meas tran d{name.lower()} trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_spread_of_a21oi_1_b1_against_a_second_simulation(tmp_path):
    fastest, slowest, share = reported()
    assert share == pytest.approx(100 * (1 - fastest / slowest), abs=0.06)

    kit = Kit(**configuration.load().kit)
    (tmp_path / ".spiceinit").write_text(kit.ngspice_init() + "set num_threads=1\n")
    (tmp_path / "cell.spice").write_text(kit.subckt("a21oi_1").text)
    (tmp_path / "deck.sp").write_text(deck(kit))
    run = subprocess.run([shutil.which("ngspice"), "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    delays = {name: float(value) * 1e12 for name, value in
              re.findall(r"^d(a1\da2\d)\s*=\s*(\S+)", run.stdout, re.MULTILINE)}
    assert set(delays) == {name.lower() for name in STATES}, run.stdout[-2000:]

    assert max(delays.values()) == pytest.approx(slowest, rel=0.01)
    assert min(delays.values()) == pytest.approx(fastest, rel=0.01)
    assert max(delays, key=delays.get) == "a11a20"
