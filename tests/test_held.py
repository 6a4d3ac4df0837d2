"""Tests of cotter.held."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so that a bare pytest finds cotter
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cotter.held import HeldDataError, gain_offset, held_samples, mismatch_pct, read_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"


def clock_wave(period=20e-9, high=1.2, edge=100e-12, fall_at=12e-9, rise_at=2e-9, cycles=5, step=10e-12):
    """Trapezoid clock, high from rise_at to fall_at in each period, on a fine time grid."""
    time = np.arange(0, cycles * period, step)
    phase = time % period
    rising = np.clip((phase - rise_at) / edge, 0, 1)
    falling = np.clip((phase - fall_at) / edge, 0, 1)
    return time, high * (rising - falling)


# read_wrdata

def test_reads_ngspice_file():
    data = read_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert len(data["time"]) == 59
    assert np.allclose(data["v(a)"], np.sin(2 * math.pi * 10e6 * data["time"]), atol=1e-7)
    assert np.allclose(data["i(V1)"], -(data["v(a)"] - data["v(b)"]) / 1e3, atol=1e-11)


def test_reads_written_file(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text(" time v(out) v(clk)\n 0 1.5 0\n 1e-9 -2.5e-3 1.2\n")
    data = read_wrdata(path)
    assert data["time"].tolist() == [0, 1e-9]
    assert data["v(out)"].tolist() == [1.5, -2.5e-3]
    assert data["v(clk)"].tolist() == [0, 1.2]


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_time.txt", "not time"),
    ("short_row.txt", "2 values for 3 vectors"),
    ("not_number.txt", "not a number"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(HeldDataError, match=message):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n", "no data"),
    (" time v(out)\n 0 nan\n", "not finite"),
    (" time v(out)\n 1e-9 0\n 0 0\n", "does not increase"),
    (" time v(out) v(out)\n 0 0 0\n", "twice"),
])
def test_bad_content_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(HeldDataError, match=message):
        read_wrdata(path)


# held_samples

def test_samples_after_falling_edges():
    time, clock = clock_wave()
    value = 3.0 + 1e7 * time
    edges, values = held_samples(time, clock, value, threshold=0.6, delay=2e-9)
    expected_edges = 12.05e-9 + 20e-9 * np.arange(5)
    assert np.allclose(edges, expected_edges, rtol=0, atol=1e-15)
    assert np.allclose(values, 3.0 + 1e7 * (expected_edges + 2e-9), rtol=0, atol=1e-12)


def test_crossing_follows_threshold():
    time, clock = clock_wave()
    edges, _ = held_samples(time, clock, clock, threshold=0.3, delay=0)
    assert edges[0] == pytest.approx(12.075e-9, abs=1e-15)


def test_drops_edge_whose_sample_is_past_the_end():
    time, clock = clock_wave()
    edges, values = held_samples(time, clock, np.ones_like(time), threshold=0.6, delay=10e-9)
    assert len(edges) == 4 and np.all(values == 1)


def test_no_falling_edge_fails():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(HeldDataError, match="never falls"):
        held_samples(time, np.full(11, 1.2), time, threshold=0.6, delay=0)
    with pytest.raises(HeldDataError, match="never falls"):
        held_samples(time, np.linspace(0, 1.2, 11), time, threshold=0.6, delay=0)


def test_unequal_lengths_fail():
    with pytest.raises(HeldDataError, match="one length"):
        held_samples([0, 1, 2], [1, 0, 1], [0, 0], threshold=0.5, delay=0)


# gain_offset and mismatch_pct

def test_gain_and_offset_from_held_samples():
    gain, offset, full_scale = 0.985, 2e-3, 0.5
    rng = np.random.default_rng(1)
    noise = rng.normal(0, 1e-4, 16)
    noise -= noise.mean()
    pos_out = gain * full_scale + offset + noise
    neg_out = -gain * full_scale + offset + noise[::-1]
    measured_gain, measured_offset = gain_offset(pos_out, neg_out, full_scale, -full_scale)
    assert isinstance(measured_gain, float) and isinstance(measured_offset, float)
    assert measured_gain == pytest.approx(gain, abs=1e-12)
    assert measured_offset == pytest.approx(offset, abs=1e-12)


def test_offset_is_referred_to_zero_input():
    gain, offset = 0.5, -1e-3
    pos_in, neg_in = 1.2, 0.2
    gain_out, offset_out = gain_offset(gain * pos_in + offset, gain * neg_in + offset, pos_in, neg_in)
    assert gain_out == pytest.approx(gain, abs=1e-12)
    assert offset_out == pytest.approx(offset, abs=1e-12)


def test_equal_inputs_fail():
    with pytest.raises(HeldDataError, match="equal"):
        gain_offset(0.5, -0.5, 0.5, 0.5)
    with pytest.raises(HeldDataError, match="pos_out"):
        gain_offset([], -0.5, 0.5, -0.5)


@pytest.mark.parametrize("gain_a, gain_b", [(0.9985, 1.0015), (1.0015, 0.9985)])
def test_mismatch_in_both_orders(gain_a, gain_b):
    assert mismatch_pct(gain_a, gain_b) == pytest.approx(0.3, abs=1e-9)


def test_mismatch_is_relative_to_mean():
    assert mismatch_pct(0.499, 0.501) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(HeldDataError):
        mismatch_pct(0.0, 0.0)
