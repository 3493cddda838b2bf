import math

import numpy as np
import pytest

import model_bench


def test_gain_of_a_known_line():
    charges = np.array([3.8, 15.2, 26.6, 38.0]) * 1e-15
    widths = (6.0 * charges * 1e15 + 40.0) * 1e-9
    assert model_bench.gain_per_fc(charges, widths) == pytest.approx(6.0, rel=1e-6)
    assert model_bench.gain_per_fc(charges[::-1], widths[::-1]) == pytest.approx(6.0, rel=1e-6)


def test_gain_rejects_a_lost_pulse():
    with pytest.raises(ValueError):
        model_bench.gain_per_fc([1e-15, 2e-15, 3e-15], [50e-9, math.nan, 150e-9])


def test_worst_error_in_both_orders():
    transistors = {(0, 0): 6.0, (1, 0): 6.0, (0, 1): 25.0}
    model = {(0, 0): 6.06, (1, 0): 5.7, (0, 1): 25.5}
    error, where = model_bench.worst_error(model, transistors)
    assert error == pytest.approx(5.0) and where == (1, 0)
    reordered = dict(reversed(list(model.items())))
    assert model_bench.worst_error(reordered, transistors) == (error, where)


def test_worst_error_needs_the_same_settings():
    with pytest.raises(ValueError):
        model_bench.worst_error({(0, 0): 6.0}, {(0, 0): 6.0, (1, 0): 6.0})


def test_step_time_of_a_falling_ramp():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.6 - np.clip((t - 20e-9) / 40e-9, 0, 1) * 0.12
    at, step = model_bench.step_time(t, v, 0, 100e-9)
    assert at == pytest.approx(40e-9, abs=0.2e-9)
    assert step == pytest.approx(-0.12)
