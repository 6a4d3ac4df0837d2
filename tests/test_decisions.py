"""Tests of cotter.decisions."""

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so that a bare pytest finds cotter
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cotter.decisions import crossings, flip_point, judge, wrong  # noqa: E402
from cotter.held import HeldDataError  # noqa: E402


def square(time, period, high_from, high_to):
    """Unit square wave, high from high_from to high_to in each period."""
    phase = time % period
    return ((phase >= high_from) & (phase < high_to)).astype(float)


# crossings

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, signal, 0.25), [0.25, 2.25])
    assert np.allclose(crossings(time, signal, 0.25, rising=False), [1.75])


def test_crossings_reject_short_input():
    with pytest.raises(HeldDataError):
        crossings([0.0], [1.0], 0.5)


# judge

def test_judge_pairs_strobes_with_truths():
    time = np.arange(0, 100e-9, 10e-12)
    period = 20e-9
    az = square(time, period, 10e-9, 18e-9)
    strobe = square(time, period, 8e-9, 9e-9)
    clock = square(time, period, 5e-9, 15e-9)
    frame = np.floor(time / period)
    phase = time % period
    # Held output at zero from 16 ns on, one sign a frame before that
    sign = (-1.0) ** frame
    difference = np.where((phase >= 2e-9) & (phase < 16e-9), 1e-3 * sign, 0.0)
    # Decision of each strobe, valid from 9.5 ns of its frame to 9.5 ns of the next
    decided = np.floor((time - 9.5e-9) / period)
    level = np.where((-1.0) ** decided > 0, 1.0, 0.0)
    strobes, truths, signs = judge(time, difference, az, strobe, (clock, level), 0.5, start=15e-9)
    assert np.allclose(strobes, [28e-9, 48e-9, 68e-9], atol=20e-12)
    assert np.allclose(truths, [-1e-3, 1e-3, -1e-3])
    assert list(signs) == [-1, 1, -1]


# wrong

def test_wrong_counts_only_large_differences():
    truths = [1e-3, -1e-3, 0.1e-3, -0.3e-3, 0.25e-3]
    signs = [1, 1, -1, -1, -1]
    assert wrong(truths, signs, 0.25e-3) == (2, 4)


# flip_point

def test_flip_point_between_clean_sets():
    truths = [-2e-3, -1e-3, 0.5e-3, 3e-3]
    signs = [-1, -1, 1, 1]
    assert flip_point(truths, signs) == pytest.approx(-0.25e-3)


def test_flip_point_with_one_outlier():
    truths = [-3e-3, -2e-3, -1e-3, 1e-3, 2e-3, 3e-3]
    signs = [-1, 1, -1, 1, 1, 1]
    assert flip_point(truths, signs) == pytest.approx(0.0)


def test_flip_point_needs_both_signs():
    with pytest.raises(HeldDataError):
        flip_point([1e-3, -1e-3], [-1, -1])
