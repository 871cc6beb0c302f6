"""The quarter-step convergence check and the checks on one timing point."""

import math

import pytest

from sourceslew.characterise.flow import CharacteriseError, Sample, convergence_problems, converged, timing_sample

PCT, FS = 0.2, 10.0
PS = 1e-12


@pytest.mark.parametrize("first, second, agree", [
    (100.201, 100.0, False),     # 201 fs, past 0.2%
    (100.199, 100.0, True),      # 199 fs, inside 0.2% and far past 10 fs
    (-1.215, -1.201, False),     # 14 fs, past 10 fs and 0.2%
    (-1.2115, -1.201, False),    # 10.5 fs
    (-1.2105, -1.201, True),     # 9.5 fs, inside 10 fs and past 0.2%
    (0.0045, -0.0050, True),     # 9.5 fs across zero
    (0.0055, -0.0050, False),    # 10.5 fs across zero
])
@pytest.mark.parametrize("swap", [False, True])
def test_converged_limits(first, second, agree, swap):
    coarse, fine = (second, first) if swap else (first, second)
    assert converged(coarse * PS, fine * PS, PCT, FS) is agree


@pytest.mark.parametrize("coarse, fine", [(math.nan, 1e-10), (1e-10, math.nan), (math.inf, 1e-10)])
def test_converged_refuses_non_finite(coarse, fine):
    assert converged(coarse, fine, PCT, FS) is False


# the repeat compares the output transition under the same bound as the delay
@pytest.mark.parametrize("first, second, agree", [
    (400.81, 400.0, False),      # 810 fs, past 0.2% of either
    (400.79, 400.0, True),       # 790 fs, inside 0.2% of either
    (3.0105, 3.0, False),        # 10.5 fs, past 10 fs and 0.2%
    (3.0095, 3.0, True),         # 9.5 fs
])
@pytest.mark.parametrize("swap", [False, True])
def test_repeat_judges_the_transition(first, second, agree, swap):
    coarse, fine = (second, first) if swap else (first, second)
    found = convergence_problems(Sample(50 * PS, coarse * PS), Sample(50 * PS, fine * PS), PCT, FS)
    if agree:
        assert found == []
    else:
        [problem] = found
        assert problem.startswith("transition ")


@pytest.mark.parametrize("swap", [False, True])
def test_repeat_names_both_figures_when_both_move(swap):
    coarse, fine = Sample(100.3 * PS, 400.0 * PS), Sample(100.0 * PS, 401.0 * PS)
    if swap:
        coarse, fine = fine, coarse
    found = convergence_problems(coarse, fine, PCT, FS)
    assert [problem.split()[0] for problem in found] == ["delay", "transition"]


def test_repeat_of_equal_points_passes():
    assert convergence_problems(Sample(-1.2 * PS, 3.0 * PS), Sample(-1.2 * PS, 3.0 * PS), PCT, FS) == []


VDD = 1.8


def values(edge, **changes):
    start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    out = {"delay": 3.0e-11, "first": 5.0e-11, "last": 5.0e-11, "slew": 4.0e-11, "start": start, "end": end}
    out.update(changes)
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_timing_sample_of_a_clean_edge(edge):
    sample = timing_sample(values(edge), VDD, edge, 0.5, 10.0)
    assert (sample.delay, sample.transition, sample.glitch) == (3.0e-11, 8.0e-11, False)


# rail tolerance is 10% of 1.8 V, 0.18 V
@pytest.mark.parametrize("edge, name, level, ok", [
    ("rise", "start", 0.179, True),
    ("rise", "start", 0.181, False),
    ("rise", "start", -0.181, False),
    ("rise", "end", VDD - 0.179, True),
    ("rise", "end", VDD - 0.181, False),
    ("rise", "end", VDD + 0.181, False),
    ("fall", "start", VDD - 0.179, True),
    ("fall", "start", VDD - 0.181, False),
    ("fall", "end", 0.179, True),
    ("fall", "end", 0.181, False),
    ("fall", "end", -0.181, False),
])
def test_timing_sample_rails(edge, name, level, ok):
    point = values(edge, **{name: level})
    if ok:
        timing_sample(point, VDD, edge, 1.0, 10.0)
        return
    with pytest.raises(CharacteriseError, match=f"output {name}s at"):
        timing_sample(point, VDD, edge, 1.0, 10.0)


@pytest.mark.parametrize("slew, ok", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_timing_sample_transition_must_be_positive(slew, ok):
    if ok:
        assert timing_sample(values("rise", slew=slew), VDD, "rise", 1.0, 10.0).transition == slew
        return
    with pytest.raises(CharacteriseError, match="not positive"):
        timing_sample(values("rise", slew=slew), VDD, "rise", 1.0, 10.0)


@pytest.mark.parametrize("first, last", [(4.0e-11, 5.0e-11), (5.0e-11, 4.0e-11)])
def test_timing_sample_flags_a_glitch(first, last):
    assert timing_sample(values("fall", first=first, last=last), VDD, "fall", 1.0, 10.0).glitch


@pytest.mark.parametrize("name", ["delay", "slew", "start", "end"])
def test_timing_sample_refuses_nan(name):
    with pytest.raises(CharacteriseError):
        timing_sample(values("rise", **{name: math.nan}), VDD, "rise", 1.0, 10.0)


@pytest.mark.parametrize("name", ["delay", "first", "last", "slew", "start", "end"])
def test_timing_sample_refuses_a_missing_value(name):
    point = values("rise")
    del point[name]
    with pytest.raises((CharacteriseError, KeyError)):
        timing_sample(point, VDD, "rise", 1.0, 10.0)
