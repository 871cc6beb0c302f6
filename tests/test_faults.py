"""The calculator's planted faults, each a patch applied to a copy of the package: the copy's calculator
must miss OpenSTA's committed values on the chain case (inv_1, nand2_1, a21oi_1, clkbuf_8), and the
unpatched copy must agree. transposed_index and time_unit_ignored miss at the stage of u1 (inv_1 A to Y,
negative_unate, a table of 12 by 14 entries at tt_025C_1v80). negative_unate_wrong_edge gives u1 a rising
output for a rising input, which the sense of inv_1's function leaves no arrival through, so nand2_1 gets
no falling input and y no arrival. The dcalc agreement study catches the same faults in signoff's
[[fault]] entries."""

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reference_cases = load("reference_cases", ROOT / "tests" / "test_calc_opensta.py")
expected = reference_cases.expected


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("libraries")
    return {name: expected.liberty_file(name, folder) for name in ("tt_025C_1v80", "tt_025C_1v80_ps_ff")}


def patched(tmp_path, fault):
    """A copy of the package with the fault's patch applied, or unchanged for fault None."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sourceslew", copy / "sourceslew", ignore=shutil.ignore_patterns("__pycache__"))
    # the calculator records its JSON under the build folder of the repository it runs in
    shutil.copytree(ROOT / "config", copy / "config")
    if fault is not None:
        if shutil.which("patch") is None:
            pytest.fail("patch is not on PATH, so the fault cannot be planted")
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / f"{fault}.patch")],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def timed(copy, liberty, case, library, out):
    """The copy's calculator on a reference case, as JSON."""
    entry = expected.CASES[case]
    command = [sys.executable, "-m", "sourceslew.cli", "calc", "--liberty", str(liberty),
               "--verilog", str(expected.FOLDER / entry.netlist), "--top", entry.top,
               "--sdc", str(expected.sdc_path(case, library)), "--json", str(out), "--report", str(out) + ".txt"]
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(Path(out).read_text())


AT_INV_1 = (" u1 A->Y ", "'u1', 'A', 'Y'")


@pytest.mark.parametrize("fault, library, shows", [
    (None, "tt_025C_1v80", None),
    (None, "tt_025C_1v80_ps_ff", None),
    ("transposed_index", "tt_025C_1v80", AT_INV_1),
    ("negative_unate_wrong_edge", "tt_025C_1v80", ("endpoints [] against OpenSTA's [('y', 'fall'), ('y', 'rise')]",)),
    ("time_unit_ignored", "tt_025C_1v80_ps_ff", AT_INV_1),
])
def test_each_fault_misses_opensta_and_the_clean_copy_agrees(tmp_path, libraries, fault, library, shows):
    copy = patched(tmp_path, fault)
    result = timed(copy, libraries[library], "chain", library, tmp_path / "calc.json")
    reference = json.loads((expected.FOLDER / expected.case_path("chain", library)).read_text())
    misses = reference_cases.differences(result, reference)
    if fault is None:
        assert not misses, misses[:5]
        return
    assert any(text in miss for miss in misses for text in shows), misses[:5]


def test_every_fault_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert {path.stem for path in patches} >= {"transposed_index", "negative_unate_wrong_edge", "time_unit_ignored"}
    for path in patches:
        assert path.read_text().startswith("Deliberate test bug."), path
