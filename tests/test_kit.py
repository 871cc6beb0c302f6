"""Access to the process kit: its files, cell netlists, areas and the shipped thresholds."""

import io
import re

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.flow import Characteriser
from sourceslew.characterise.kit import THRESHOLD_NAMES, Kit, KitError, parse_corner_name

KIT = configuration.load().kit


def real_kit():
    return Kit(**KIT)


def kit_copy(tmp_path, name=None):
    """A kit folder of symlinks to the real kit's files, which a test can then break."""
    real = real_kit()
    root = tmp_path / "pdk"
    files = [real.models, real.netlist, real.lef, real.spinit, *sorted((real.reference / "lib").glob("*.lib"))]
    for path in files:
        link = root / (name or real.pdk) / path.relative_to(real.root)
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(path)
    return root, real


def header_only(path):
    """The library header of a Liberty file, closed before its first cell."""
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"\s*cell\s*\(", line):
            break
        lines.append(line)
    return "\n".join(lines) + "\n}\n"


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        Kit(**{**KIT, "pdk": "nokit"})


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset_raises(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit(**KIT)


def test_kit_copy_opens(tmp_path):
    root, _ = kit_copy(tmp_path)
    assert Kit(**KIT, pdk_root=root).subckt("inv_1").name == "sky130_fd_sc_hd__inv_1"


def test_missing_cell_library_raises(tmp_path):
    root, real = kit_copy(tmp_path)
    (root / real.pdk / "libs.ref" / real.library).rename(root / "moved")
    with pytest.raises(KitError, match=real.library):
        Kit(**KIT, pdk_root=root)


@pytest.mark.parametrize("which", ["models", "netlist", "lef", "spinit"])
@pytest.mark.parametrize("how", ["removed", "folder"])
def test_missing_kit_file_raises(tmp_path, which, how):
    root, real = kit_copy(tmp_path)
    link = root / real.pdk / getattr(real, which).relative_to(real.root)
    link.unlink()
    if how == "folder":
        link.mkdir()
    with pytest.raises(KitError) as error:
        Kit(**KIT, pdk_root=root)
    assert str(link) in str(error.value)


def test_kit_without_ngspice_initialisation_raises(tmp_path):
    root, real = kit_copy(tmp_path, "nokit")
    spinit = root / "nokit" / real.spinit.relative_to(real.root)
    spinit.unlink()
    with pytest.raises(KitError, match="ngspice initialisation missing from kit 'nokit'") as error:
        Kit(**{**KIT, "pdk": "nokit"}, pdk_root=root)
    assert str(spinit) in str(error.value)


@pytest.mark.parametrize("text", ["", "* comments only\n*\n"])
def test_ngspice_initialisation_with_no_command_raises(tmp_path, text):
    root, real = kit_copy(tmp_path, "nokit")
    spinit = root / "nokit" / real.spinit.relative_to(real.root)
    spinit.unlink()
    spinit.write_text(text)
    with pytest.raises(KitError, match="holds no command"):
        Kit(**{**KIT, "pdk": "nokit"}, pdk_root=root).ngspice_init()


def test_cell_missing_from_the_netlist_raises(tmp_path):
    root, real = kit_copy(tmp_path)
    link = root / real.pdk / real.netlist.relative_to(real.root)
    link.unlink()
    link.write_text(real.subckt("a21oi_1").text)
    kit = Kit(**KIT, pdk_root=root)
    assert kit.subckt("a21oi_1").name == "sky130_fd_sc_hd__a21oi_1"
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1"):
        kit.subckt("inv_1")


@pytest.mark.parametrize("name", ["nokit_1", "sky130_fd_sc_hd__nokit_1"])
def test_cell_not_in_the_kit_raises(name):
    kit = real_kit()
    with pytest.raises(KitError) as error:
        kit.subckt(name)
    assert str(error.value) == f"cell sky130_fd_sc_hd__nokit_1 has no .subckt in {kit.netlist}"
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.area(name)


def test_characteriser_of_a_cell_not_in_the_kit_raises_before_any_run(tmp_path, nokit_config):
    kit = Kit(**nokit_config.kit)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1 has no .subckt"):
        Characteriser(nokit_config, kit, nokit_config.corner("tt_025C_1v80"), ["inv_1", "nokit_1"], 1, tmp_path,
                      io.StringIO())
    assert not (tmp_path / "run").exists()


def test_cell_without_ends_raises(tmp_path):
    root, real = kit_copy(tmp_path)
    link = root / real.pdk / real.netlist.relative_to(real.root)
    link.unlink()
    unended = [line for line in real.subckt("inv_1").text.splitlines() if not line.lower().startswith(".ends")]
    link.write_text("\n".join(unended) + "\n" + real.subckt("a21oi_1").text)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1"):
        Kit(**KIT, pdk_root=root).subckt("inv_1")


def test_area_from_lef():
    assert real_kit().area("inv_1") == pytest.approx(1.38 * 2.72, rel=1e-9)


def test_area_without_size_raises(tmp_path):
    root, real = kit_copy(tmp_path)
    link = root / real.pdk / real.lef.relative_to(real.root)
    link.unlink()
    link.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__inv_1\n"
                    "MACRO sky130_fd_sc_hd__a21oi_1\n  SIZE 2.760 BY 2.720 ;\nEND sky130_fd_sc_hd__a21oi_1\n")
    kit = Kit(**KIT, pdk_root=root)
    assert kit.area("a21oi_1") == pytest.approx(2.76 * 2.72, rel=1e-9)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_1 has no SIZE"):
        kit.area("inv_1")


def test_subckt_ports():
    subckt = real_kit().subckt("a21oi_1")
    assert subckt.ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt.text.lower().rstrip().endswith(".ends")


@pytest.mark.parametrize("corner, shipped", [
    ("ss_n40C_1v20", "ss_n40C_1v28"),     # nearest sorts first
    ("ss_n40C_1v80", "ss_n40C_1v76"),     # nearest sorts last
    ("ss_080C_1v28", "ss_100C_1v40"),     # temperature before supply
    ("tt_025C_1v80", "tt_025C_1v80"),
])
def test_nearest_corner(corner, shipped):
    assert real_kit().nearest_corner(parse_corner_name(corner)).name == shipped


def test_process_not_shipped_raises():
    with pytest.raises(KitError, match="'sf'"):
        real_kit().nearest_corner(parse_corner_name("sf_025C_1v80"))


def test_thresholds_of_a_new_supply():
    shipped, thresholds, derate = real_kit().thresholds(parse_corner_name("ss_n40C_1v20"))
    assert shipped == "ss_n40C_1v28"
    assert derate == 1.0
    assert set(thresholds) == set(THRESHOLD_NAMES)
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0


@pytest.mark.parametrize("name", [None, "slew_upper_threshold_pct_rise", "input_threshold_pct_fall",
                                  "slew_derate_from_library"])
def test_header_missing_a_threshold_raises(tmp_path, name):
    root, real = kit_copy(tmp_path)
    link = root / real.pdk / "libs.ref" / real.library / "lib" / f"{real.library}__ss_n40C_1v28.lib"
    text = header_only(link.resolve())
    if name is not None:
        text = re.sub(rf"^\s*{name}\s*:.*\n", "", text, flags=re.MULTILINE)
    link.unlink()
    link.write_text(text)
    kit = Kit(**KIT, pdk_root=root)
    if name is None:
        assert kit.thresholds(parse_corner_name("ss_n40C_1v20"))[0] == "ss_n40C_1v28"
        return
    with pytest.raises(KitError, match=name):
        kit.thresholds(parse_corner_name("ss_n40C_1v20"))
