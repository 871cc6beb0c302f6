import pytest

from sourceslew.studies.limits import Check


@pytest.mark.parametrize("simulated", [1.0099e-9, 0.9901e-9])
def test_max_capacitance_just_inside_in_both_orders(simulated):
    assert Check("tt_025C_1v80", "max_capacitance", 1e-9, simulated, 1.0, "").ok


@pytest.mark.parametrize("simulated", [1.0101e-9, 0.9899e-9])
def test_max_capacitance_just_past_in_both_orders(simulated):
    assert not Check("tt_025C_1v80", "max_capacitance", 1e-9, simulated, 1.0, "").ok


def test_factor_of_two_is_caught():
    assert not Check("tt_025C_1v80", "default_max_transition", 3.87e-10, 7.74e-10, 10.0, "").ok
    assert not Check("tt_025C_1v80", "default_max_transition", 7.74e-10, 3.87e-10, 10.0, "").ok


def test_swapped_edge_is_caught():
    # the fanout's falling output settles at 166 ps and its rising one at 387 ps at tt_025C_1v80
    assert not Check("tt_025C_1v80", "default_max_transition", 1.66e-10, 3.56e-10, 10.0, "").ok


def test_bisection_step_does_not_grow_with_the_window():
    from sourceslew.characterise.prerun import limits_control

    candidate = ({"A": (0.0, 1.8)}, "A", 1e-9, "X", "rise", (0.36, 1.44))
    lines, _, _, _ = limits_control([candidate], 7.8e-10, 0.5e-15, 2000e-15, 14, 20e-12, 8, 160, 10e-15, [])
    steps = [line.strip() for line in lines if line.strip().startswith("let step")]
    windows = [line.strip() for line in lines if line.strip().startswith("let window")]
    assert steps == ["let step = 1.1125e-11"]   # (1 ns + 0.78 ns) / 160
    assert any("load" in line for line in windows)
