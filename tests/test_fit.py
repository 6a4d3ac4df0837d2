"""Tests of cotter.fit."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so that a bare pytest finds cotter
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cotter.fit import dc_gain, memory_pct, phase_to_time, previous_other, ratio_pct, sine_fit  # noqa: E402
from cotter.held import HeldDataError  # noqa: E402

F_IN = 49.21875e6
SPACING = 10e-9


def interleaved(gain_a, gain_b, memory_a, memory_b, levels):
    """Held values of two channels that alternate on levels, each keeping a share of the other's last output."""
    held = []
    last = 0.0
    for index, level in enumerate(levels):
        gain, memory = (gain_a, memory_a) if index % 2 == 0 else (gain_b, memory_b)
        last = gain * level + memory * last
        held.append(last)
    return np.array(held)


# sine_fit

def test_sine_fit_known_answer():
    # Twenty samples of one channel over a third of the aliased period
    times = 122.95e-9 + 20e-9 * np.arange(20)
    values = 0.505 * np.sin(2 * math.pi * F_IN * times + 0.7) + 2e-3
    amplitude, phase, offset = sine_fit(times, values, F_IN)
    assert amplitude == pytest.approx(0.505, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(2e-3, abs=1e-9)


def test_sine_fit_negative_amplitude_turns_phase():
    times = 20e-9 * np.arange(12)
    amplitude, phase, _ = sine_fit(times, -0.5 * np.sin(2 * math.pi * F_IN * times), F_IN)
    assert amplitude == pytest.approx(0.5)
    assert abs(phase) == pytest.approx(math.pi)


@pytest.mark.parametrize("times, values, message", [
    ([0, 1e-9, 2e-9], [0, 0.1, 0.2], "too few"),
    ([0, 1e-9, 2e-9, 3e-9], [0, 0.1, float("nan"), 0.2], "not finite"),
    ([0, 1e-9, 2e-9, 3e-9], [0, 0.1, 0.2], "3 values for 4"),
    (np.zeros(6), np.ones(6), "do not separate"),
])
def test_sine_fit_rejects_bad_input(times, values, message):
    with pytest.raises(HeldDataError, match=message):
        sine_fit(times, values, F_IN)


def test_phase_to_time_sign_and_wrap():
    omega = 2 * math.pi * F_IN
    assert phase_to_time(0.1, 0.1 + omega * 5e-12, F_IN) == pytest.approx(5e-12)
    assert phase_to_time(3.1, -3.1, F_IN) == pytest.approx((2 * math.pi - 6.2) / omega)


# memory_pct and dc_gain

def square_case(memory_a, memory_b):
    levels = 0.5 * np.array([1, 1, 1, 1, -1, -1, -1, -1, 1, -1, 1, -1, -1, 1, -1, 1] * 2)
    held = interleaved(1.01, 1.005, memory_a, memory_b, levels)
    times = SPACING * np.arange(len(levels))
    pick_a = slice(2, None, 2)
    pick_b = slice(3, None, 2)
    previous_a = previous_other(times[pick_a], times[1::2], held[1::2], SPACING)
    previous_b = previous_other(times[pick_b], times[2::2], held[2::2], SPACING)
    return (levels[pick_a], held[pick_a], previous_a), (levels[pick_b], held[pick_b], previous_b)


def test_memory_known_answer():
    square_a, square_b = square_case(-0.003, 0.008)
    assert memory_pct(*square_a) == pytest.approx(-0.3, abs=1e-9)
    assert memory_pct(*square_b) == pytest.approx(0.8, abs=1e-9)


def test_dc_gain_includes_memory():
    square_a, square_b = square_case(-0.003, -0.008)
    # Check against the memory of one step back, which the pattern leaves within 1e-5
    assert dc_gain(*square_a) == pytest.approx(1.01 - 0.003 * 1.005, rel=2e-5)
    assert dc_gain(*square_b) == pytest.approx(1.005 - 0.008 * 1.01, rel=2e-5)


def test_memory_separates_following_input():
    levels = np.array([0.5, 0.5, 0.5, -0.5, -0.5, -0.5, 0.5, -0.5])
    previous = np.array([0.5, -0.5, 0.5, -0.5, 0.5, -0.5, -0.5, 0.5])
    following = np.array([0.5, -0.5, -0.5, 0.5, -0.5, 0.5, 0.5, 0.5])
    held = 1.01 * levels - 0.002 * previous + 0.001 * following
    assert memory_pct(levels, held, previous, following) == pytest.approx(-0.2, abs=1e-9)
    assert memory_pct(levels, held, previous) != pytest.approx(-0.2, abs=1e-3)


def test_memory_needs_two_previous_outputs():
    with pytest.raises(HeldDataError, match="no two distinct"):
        memory_pct([0.5, 0.5, -0.5, -0.5], [0.5, 0.5, -0.5, -0.51], [0.5, 0.5, 0.5, -0.5])


def test_memory_rejects_short_previous():
    with pytest.raises(HeldDataError, match="3 values for 4"):
        memory_pct([0.5, 0.5, -0.5, -0.5], [0.5, 0.5, -0.5, -0.5], [0.5, -0.5, 0.5])


def test_previous_other_marks_missing():
    previous = previous_other([20e-9, 40e-9], [10e-9], [0.25], SPACING)
    assert previous[0] == 0.25
    assert math.isnan(previous[1])


def test_ratio_pct():
    assert ratio_pct(1.01, 1.0) == pytest.approx(1.0)
    with pytest.raises(HeldDataError):
        ratio_pct(1.0, 0.0)
