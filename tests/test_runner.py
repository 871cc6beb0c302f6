import sys

from sourceslew import config as configuration
from sourceslew.characterise import runner
from sourceslew.characterise.deck import Block, Measures, Point, build
from sourceslew.characterise.kit import Kit


def test_each_run_folder_holds_the_kit_settings_and_one_thread(tmp_path):
    """The kit's spinit, as shipped, then one OpenMP thread, which ngspice would otherwise set to its own count."""
    config = configuration.load()
    kit = Kit(**config.kit)
    corner = config.corner("tt_025C_1v80")
    block = Block("vector A=0", [Point(0, {"A": (0.0, 0.0)}, None)],
                  Measures(["outy"], ["let outy_$&id = v(y)", "print outy_$&id"]), "op")
    deck = build("inv_1", corner, kit.models, "cell.spice", [block], 2e-11, ["Y"])
    job = runner.Job(deck, tmp_path / "w0", kit.subckt("inv_1").text)
    logs = runner.run([job], 1, runner.spiceinit(kit.ngspice_init()), "test", sys.stderr)

    shipped = (kit.root / "libs.tech" / "ngspice" / "spinit").read_text()
    written = (tmp_path / "w0" / ".spiceinit").read_text()
    assert written == shipped + "set num_threads=1\n"
    assert "set ngbehavior=hsa" in written.splitlines()
    text, _ = logs[0]
    assert "@deck end" in text and "outy_0 = " in text
    assert "Compatibility modes selected: hs a" in text
