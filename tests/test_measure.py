import numpy as np
import pytest

from benzol.measure import crossings, expected_count, mean_period, periods


def square(period, duty, cycles, points=2000):
    t = np.linspace(0.0, period * cycles, points * cycles + 1)
    v = np.where((t % period) < duty * period, 1.0, 0.0)
    return t, v


def test_period_of_known_signal():
    t = np.linspace(0, 10e-6, 100001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * t)
    assert mean_period(t, v, 0.6, skip=0) == pytest.approx(1e-6, rel=1e-4)


def test_edges_are_not_swapped():
    t, v = square(1e-6, 0.25, 4)
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    # the wave starts high, so the first rise ends the first cycle
    assert rise[0] == pytest.approx(1e-6, rel=1e-2)
    assert fall[1] - rise[0] == pytest.approx(0.25e-6, rel=1e-2)


def test_periods_count():
    t, v = square(2e-6, 0.5, 5)
    assert periods(t, v, 0.5).size == 3


def test_expected_count_scales_with_window():
    assert expected_count(2, 28e-6, 2.4e-6) == pytest.approx(4 * 28 / 2.4)
    assert expected_count(0, 28e-6, 2.4e-6) == pytest.approx(28 / 2.4)
    assert expected_count(8, 1.0, 2.0) == pytest.approx(128.0)


@pytest.mark.parametrize("bad", [
    dict(time=[0.0], value=[0.0]),
    dict(time=[0.0, 1.0], value=[0.0]),
    dict(time=[0.0, 0.0, 1.0], value=[0.0, 1.0, 0.0]),
    dict(time=[0.0, 1.0], value=[0.0, float("nan")]),
])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        crossings(bad["time"], bad["value"], 0.5)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(ValueError):
        expected_count(2, 0.0, 1.0)
    with pytest.raises(ValueError):
        expected_count(1.5, 1.0, 1.0)


def test_too_few_periods_fails():
    t, v = square(1e-6, 0.5, 2)
    with pytest.raises(ValueError):
        mean_period(t, v, 0.5, skip=2)
