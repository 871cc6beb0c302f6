import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from sourceslew import config as configuration
from sourceslew.characterise.arcs import groups
from sourceslew.characterise.flow import Characteriser, Sample, run_key
from sourceslew.characterise.kit import Kit
from sourceslew.characterise.store import point_key
from sourceslew.liberty.lookup import bilinear
from sourceslew.liberty.model import Table, TimingGroup
from sourceslew.liberty.reader import read_library
from sourceslew.studies import zload
from sourceslew.studies.zload import Item, Result, StudyError

ENTRY = {"name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/fall", "status": "fail",
         "text": "the table gives 104.1 ps at slew 37.57 ps (a straight ramp), load 5.175 fF; ngspice 116.8 ps "
                 "(-10.9%, allowed 5.84 ps) from A=1 TE_B=0",
         "gate": True, "table_ps": 104.0987, "ngspice_ps": [116.8, 116.83]}
ENABLE = {"name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/rise/between", "status": "fail",
          "text": "the table gives 104.5 ps at slew 147.8 ps (a straight ramp), load 10.76 fF, Z starting at 0 V; "
                  "ngspice 136.7 ps (-23.6%, allowed 6.84 ps) from A=1 TE_B=1; if the entries around it are right",
          "table_ps": 104.43, "ngspice_ps": [136.85]}
CAPACITANCE = {"name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/capacitance/TE_B", "status": "pass",
               "text": "capacitance is 3.325 fF; charge over swing in ngspice is 3.213 to 3.254 fF"}


def test_an_item_is_read_from_its_name_and_text():
    item = zload.parse_item(ENTRY)
    assert (item.cell, item.corner, item.figure, item.pin, item.output, item.sense, item.edge) == (
        "sky130_fd_sc_hd__ebufn_2", "tt_025C_1v80", "delay", "A", "Z", None, "fall")
    assert item.transition == pytest.approx(37.57e-12) and item.load == pytest.approx(5.175e-15)
    assert item.table == pytest.approx(104.0987e-12) and item.ngspice == pytest.approx(116.83e-12)


def test_an_enable_item_names_its_sense():
    item = zload.parse_item(ENABLE)
    assert (item.figure, item.pin, item.sense, item.edge) == ("slew", "TE_B", "negative_unate", "rise")
    assert item.load == pytest.approx(10.76e-15)


def test_a_positive_sense_is_read_as_positive_unate():
    item = zload.parse_item({**ENTRY, "name": "sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z~pos/fall"})
    assert (item.pin, item.sense) == ("A", "positive_unate")


def test_a_capacitance_item_is_not_a_point():
    assert zload.parse_item(CAPACITANCE) is None


@pytest.mark.parametrize("change", [
    {"text": "the table gives 104.1 ps at slew 37.57 ps, load 5.175 fF; ngspice 116.8 ps"},
    {"text": "the table gives 104.1 ps at slew 37.57 ps (a straight ramp), load 5.175 pF; ngspice 116.8 ps"},
    {"ngspice_ps": []},
    {"ngspice_ps": None},
    {"table_ps": "104.1"},
])
def test_a_garbled_item_fails(change):
    with pytest.raises(StudyError):
        zload.parse_item({**ENTRY, **change})


def report(tmp_path, items):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"arcs": {"status": "fail", "items": items}}}))
    return tmp_path


def test_only_the_items_of_three_state_outputs_are_read(tmp_path):
    other = {**ENTRY, "name": "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall"}
    items = zload.read_items(report(tmp_path, [ENTRY, ENABLE, CAPACITANCE, other]),
                             {"sky130_fd_sc_hd__ebufn_2": ["Z"]})
    assert [item.name for item in items] == [ENTRY["name"], ENABLE["name"]]


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"checks": {"liberty": {}}}),
                                  json.dumps({"checks": {"arcs": {"items": "none"}}})])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(StudyError):
        zload.read_items(tmp_path, {"sky130_fd_sc_hd__ebufn_2": ["Z"]})


def result(own, written, tool=1e-10, ngspice=1e-10):
    item = Item("x", "sky130_fd_sc_hd__ebufn_2", "tt_025C_1v80", "delay", "A", "Z", None, "fall", 4e-11, 5e-15,
                written, ngspice, "fail")
    return Result(item, written, own, tool, 2e-15, 0.0, 0.0, 5.0, 2.0)


@pytest.mark.parametrize("own, ok", [(105.01e-12, False), (104.99e-12, True), (94.99e-12, False), (95.01e-12, True)])
def test_the_bound_of_5_percent_on_a_slow_point_in_both_orders(own, ok):
    assert result(own, 100e-12).ok is ok


@pytest.mark.parametrize("own, ok", [(12.01e-12, False), (11.99e-12, True), (7.99e-12, False), (8.01e-12, True)])
def test_the_bound_of_2_ps_on_a_fast_point_in_both_orders(own, ok):
    assert result(own, 10e-12).ok is ok


@pytest.mark.parametrize("tool, reproduced", [(116.8e-12, True), (123e-12, False), (110.5e-12, False)])
def test_signoff_s_own_value_must_come_back_when_loaded_its_way(tool, reproduced):
    assert result(104e-12, 104e-12, tool, 116.8e-12).reproduced is reproduced


def test_the_table_is_read_with_transition_on_index_1_and_load_on_index_2():
    # two transitions by three loads, every entry different: 10 + 100 x / 1 ps + y / 1 fF ps
    index_1, index_2 = [1e-12, 3e-12], [1e-15, 2e-15, 4e-15]
    values = [[(10 + 100 * x * 1e12 + y * 1e15) * 1e-12 for y in index_2] for x in index_1]
    timing = TimingGroup("A", "positive_unate", "combinational", cell_rise=Table(index_1, index_2, values))
    # inside, in the last interval of index_2, and past both ends
    for x, y in ((2e-12, 1.5e-15), (2.5e-12, 3e-15), (4e-12, 5e-15)):
        expected = (10 + 100 * x * 1e12 + y * 1e15) * 1e-12
        assert zload.lookup(timing, "cell_rise", x, y) == pytest.approx(expected)


def test_the_group_is_the_one_that_signoff_names():
    config = configuration.load()
    ebufn = groups(config.cell("ebufn_2"))
    assert zload.group_of(ebufn, zload.parse_item(ENTRY)).key == "A-Z-positive_unate"
    assert zload.group_of(ebufn, zload.parse_item(ENABLE)).key == "TE_B-Z-three_state_enable"
    mux = groups(config.cell("mux2i_1"))
    both = Item("x", "sky130_fd_sc_hd__mux2i_1", "tt_025C_1v80", "delay", "S", "Y", None, "rise", 1e-11, 1e-15,
                0.0, 0.0, "")
    with pytest.raises(StudyError, match="2 timing groups"):
        zload.group_of(mux, both)


class FakeCharacteriser:
    def __init__(self, values):
        self.values = values
        self.samples = {}

    def simulate(self, stage, requests):
        for cell, wanted in requests.items():
            for series, transition, load in wanted:
                delay = self.values[series.key]
                self.samples[point_key(series.key, "delay", transition, load)] = Sample(delay, 2 * delay)
        return {}


@pytest.mark.parametrize("first, second", [(50e-12, 60e-12), (60e-12, 50e-12)])
def test_a_figure_is_the_slowest_of_the_group_s_series(first, second):
    group = SimpleNamespace(series=lambda output_edge: [SimpleNamespace(key="one"), SimpleNamespace(key="two")])
    fake = FakeCharacteriser({"one": first, "two": second})
    assert zload.slowest(fake, "ebufn_2", group, "rise", "delay", 1e-11, 5e-15) == 60e-12
    assert zload.slowest(fake, "ebufn_2", group, "rise", "slew", 1e-11, 5e-15) == 120e-12


def test_a_failed_point_fails_the_study():
    group = SimpleNamespace(series=lambda output_edge: [SimpleNamespace(key="one")])
    fake = SimpleNamespace(simulate=lambda stage, requests: {"one": ["one at 10 ps, 5 fF: measure delay failed"]})
    with pytest.raises(StudyError, match="measure delay failed"):
        zload.slowest(fake, "ebufn_2", group, "rise", "delay", 1e-11, 5e-15)


def test_a_corner_without_items_of_a_three_state_cell_fails(tmp_path):
    config = configuration.load()
    kit = SimpleNamespace(cell_name=lambda name: f"sky130_fd_sc_hd__{name}")
    folder = report(tmp_path, [ENTRY])
    with pytest.raises(StudyError, match="no delay or slew item of sky130_fd_sc_hd__ebufn_2 at ss_n40C_1v28"):
        zload.run(config, kit, ["ss_n40C_1v28"], "lib", 1, tmp_path / "build", None, "Z load study", folder)


SAMPLE_TT = Path(__file__).resolve().parent.parent / "lib" / "sample" / "sourceslew_hd_sample_tt_025C_1v80.lib"


def ebufn_2_groups():
    return {group.key: group for group in groups(configuration.load().cell("ebufn_2"))}


def test_the_written_group_is_taken_from_the_output_pin():
    [cell] = read_library(SAMPLE_TT, cells=["sky130_fd_sc_hd__ebufn_2"]).cells
    by_key = ebufn_2_groups()
    data = zload.written_group(cell, by_key["A-Z-positive_unate"])
    assert (data.related_pin, data.timing_sense, data.timing_type or "combinational") == (
        "A", "positive_unate", "combinational")
    enable = zload.written_group(cell, by_key["TE_B-Z-three_state_enable"])
    assert (enable.related_pin, enable.timing_sense, enable.timing_type) == (
        "TE_B", "negative_unate", "three_state_enable")

    [z] = [pin for pin in cell.pins if pin.name == "Z"]
    z.timing = [timing for timing in z.timing if timing.related_pin != "A"]
    with pytest.raises(StudyError, match="no written group A-Z-positive_unate"):
        zload.written_group(cell, by_key["A-Z-positive_unate"])


def test_a_conditional_group_ahead_of_the_default_is_passed_over():
    [cell] = read_library(SAMPLE_TT, cells=["sky130_fd_sc_hd__ebufn_2"]).cells
    [z] = [pin for pin in cell.pins if pin.name == "Z"]
    [default] = [timing for timing in z.timing if timing.related_pin == "A"]
    twin = TimingGroup("A", "positive_unate", when="!TE_B", sdf_cond="TE_B == 1'b0", cell_rise=default.cell_fall)
    z.timing.insert(0, twin)
    assert zload.written_group(cell, ebufn_2_groups()["A-Z-positive_unate"]) is default


def written_value(path, pin, table_name, transition, load):
    [cell] = [cell for cell in read_library(path).cells if cell.name.endswith("__ebufn_2")]
    [z] = [item for item in cell.pins if item.name == "Z"]
    [timing] = [item for item in z.timing if item.related_pin == pin and item.timing_type != "three_state_disable"]
    table = getattr(timing, table_name)
    return bilinear(list(table.index_1), list(table.index_2), table.values.tolist(), transition, load), z


def test_the_study_runs_each_item_both_ways_and_reports_the_miss(tmp_path, monkeypatch, capsys,
                                                                three_state_libraries):
    config = configuration.load()
    path = three_state_libraries["tt_025C_1v80"]
    top = read_library(path).header.default_max_transition
    delay, z = written_value(path, "A", "cell_fall", 37.57e-12, 5.175e-15)
    slew, _ = written_value(path, "TE_B", "rise_transition", 147.8e-12, 10.76e-15)
    # the deck gives the table back at A to Z, 20% over it at TE_B to Z, and signoff's own value where
    # loaded signoff's way
    ours = {"A": delay, "TE_B": 1.2 * slew}
    theirs = {"A": 116.83e-12, "TE_B": 136.85e-12}
    asked = []

    def prerun(self):
        self.plan.max_transition = top

    def simulate(self, stage, requests):
        for cell, wanted in requests.items():
            for series, transition, load in wanted:
                external = self.plan.external_load(cell, series, load)
                asked.append((series.key, external))
                value = theirs[series.pin] if external == load else ours[series.pin]
                self.samples[point_key(series.key, "delay", transition, load)] = Sample(value, value)
        return {}

    monkeypatch.setattr(Characteriser, "dc_check", lambda self, fanout=False: None)
    monkeypatch.setattr(Characteriser, "prerun", prerun)
    monkeypatch.setattr(Characteriser, "simulate", simulate)
    report_path = tmp_path / "zload.txt"
    missed = zload.run(config, Kit(**config.kit), ["tt_025C_1v80"], path.parent, 1, tmp_path / "build", report_path,
                       "Z load study", report(tmp_path, [ENTRY, ENABLE, CAPACITANCE]))

    assert [result.item.name for result in missed] == [ENABLE["name"]]
    assert missed[0].error_pct == pytest.approx(20.0)
    # each item on our load, index_2 less Z's capacitance of its edge, then on signoff's
    fall, rise = 5.175e-15 - z.fall_capacitance, 10.76e-15 - z.rise_capacitance
    assert [key for key, _ in asked] == ["A-Z-fall-TE_B0"] * 2 + ["TE_B-Z-fall-A1-enable"] * 2
    assert [external for _, external in asked] == pytest.approx([fall, 5.175e-15, rise, 10.76e-15], rel=1e-4, abs=0)

    lines = report_path.read_text().splitlines()
    assert capsys.readouterr().out.splitlines() == lines
    assert lines[:3] == ["Z load study", f"signoff run: {tmp_path / 'report.json'}", f"tt_025C_1v80: {path}, 2 items"]
    assert lines[3].startswith(f"  {ENTRY['name']} at 37.57 ps, index_2 5.175 fF: table {delay * 1e12:.5g} ps, "
                               f"deck at {fall * 1e15:.5g} fF {delay * 1e12:.5g} ps (0.00%, 0 ps); deck at 5.175 fF "
                               "116.83 ps against signoff's 116.83 ps; ok")
    assert lines[4].endswith("; MISS")
    assert lines[-1] == "bound 5.0% or 2.0 ps; 2 items, 1 missed"


def test_each_convention_gets_runs_of_its_own(tmp_path, monkeypatch, three_state_libraries):
    """The runs beneath the samples are keyed by index_2 as well, so the second convention must not
    take the first one's run: with the runs faked below simulate, signoff's way gives signoff's value."""
    config = configuration.load()
    path = three_state_libraries["tt_025C_1v80"]
    top = read_library(path).header.default_max_transition
    delay, _ = written_value(path, "A", "cell_fall", 37.57e-12, 5.175e-15)
    runs = []

    def prerun(self):
        self.plan.max_transition = top

    def run_points(self, stage, requests):
        for cell, wanted in requests.items():
            for series, transition, load, others in wanted:
                key = run_key(series, transition, load, others)
                if key in self.run_samples:
                    continue
                external = self.plan.external_load(cell, series, load)
                runs.append(external)
                value = 116.83e-12 if external == load else delay
                self.run_samples[key] = Sample(value, value)
        return {}

    monkeypatch.setattr(Characteriser, "dc_check", lambda self, fanout=False: None)
    monkeypatch.setattr(Characteriser, "prerun", prerun)
    monkeypatch.setattr(Characteriser, "run_points", run_points)
    missed = zload.run(config, Kit(**config.kit), ["tt_025C_1v80"], path.parent, 1, tmp_path / "build", None,
                       "Z load study", report(tmp_path, [ENTRY]))
    assert missed == [] and len(runs) == 2
