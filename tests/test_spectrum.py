"""Tests of cotter.spectrum."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so that a bare pytest finds cotter
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cotter.spectrum import SpectrumError, analyse, fold, interleave  # noqa: E402

SAMPLES = 128
SIGNAL_BIN = 63
SAMPLE_RATE = 100e6
AMPLITUDE = 0.5
SIGNAL_FREQUENCY = SIGNAL_BIN * SAMPLE_RATE / SAMPLES


def channels(gain_a=1.0, gain_b=1.0, offset_a=0.0, offset_b=0.0, skew_b=0.0, third=0.0):
    """Held samples of channels A and B for a sine that starts at its peak."""
    period = 1 / SAMPLE_RATE
    times_a = 2 * period * np.arange(SAMPLES // 2)
    times_b = times_a + period + skew_b

    def sine(times):
        phase = 2 * math.pi * SIGNAL_FREQUENCY * times
        return AMPLITUDE * (np.cos(phase) + third * np.cos(3 * phase))

    return gain_a * sine(times_a) + offset_a, gain_b * sine(times_b) + offset_b


def record(**errors):
    return interleave(*channels(**errors))


def test_interleave_puts_a_first():
    assert interleave([1, 3], [2, 4]).tolist() == [1, 2, 3, 4]
    with pytest.raises(SpectrumError):
        interleave([1, 2], [3])


def test_clean_sine():
    result = analyse(record(), SIGNAL_BIN)
    assert result.signal_power == pytest.approx(AMPLITUDE**2 / 2, rel=1e-9)
    assert result.frequency(result.signal_bin) == pytest.approx(49.21875e6)
    assert result.alias_bin == 1
    assert result.sfdr_db > 200


def test_offset_difference_gives_nyquist_tone():
    # A 1 mV offset difference is a tone of 0.5 mV amplitude at fs/2, of power (0.5 mV)**2
    result = analyse(record(offset_a=1.2e-3, offset_b=0.2e-3), SIGNAL_BIN)
    expected = 10 * math.log10((0.5e-3) ** 2 / (AMPLITUDE**2 / 2))
    assert expected == pytest.approx(-56.99, abs=0.01)
    assert result.nyquist_dbc == pytest.approx(expected, abs=0.1)
    assert result.spur_bin == SAMPLES // 2
    assert result.alias_dbc < -200


@pytest.mark.parametrize("gain_a, gain_b", [(1.0005, 0.9995), (0.9995, 1.0005)])
def test_gain_mismatch_gives_alias(gain_a, gain_b):
    # Gains g(1 +- e/2) put e/2 of the signal into bin N/2 - k
    result = analyse(record(gain_a=gain_a, gain_b=gain_b), SIGNAL_BIN)
    assert result.alias_dbc == pytest.approx(20 * math.log10(0.001 / 2), abs=0.2)
    assert result.alias_dbc == pytest.approx(-66.02, abs=0.2)
    assert result.spur_bin == result.alias_bin == 1
    assert result.nyquist_dbc < -200


@pytest.mark.parametrize("skew", [1e-12, -1e-12])
def test_skew_gives_alias(skew):
    # A skew dt moves the phase of every other sample by w*dt, which puts tan(w*dt/2) into the alias
    result = analyse(record(skew_b=skew), SIGNAL_BIN)
    expected = 20 * math.log10(math.tan(math.pi * SIGNAL_FREQUENCY * abs(skew)))
    assert expected == pytest.approx(-76.2, abs=0.1)
    assert result.alias_dbc == pytest.approx(expected, abs=0.2)
    assert result.sfdr_db == pytest.approx(-expected, abs=0.2)


def test_third_harmonic_sets_sfdr():
    result = analyse(record(third=10 ** (-70 / 20)), SIGNAL_BIN)
    assert result.harmonic_bins[3] == 61
    assert result.spur_bin == 61
    assert result.spur_dbc == pytest.approx(-70, abs=0.1)
    assert result.sfdr_db == pytest.approx(70, abs=0.1)


def test_harmonic_bins_fold():
    result = analyse(record(), SIGNAL_BIN)
    assert result.harmonic_bins == {2: 2, 3: 61, 4: 4, 5: 59}
    assert fold(64, 128) == 64 and fold(65, 128) == 63 and fold(130, 128) == 2


@pytest.mark.parametrize("level_10, level_30, worst", [(-72, -75, 10), (-75, -72, 30)])
def test_worst_spur_is_picked(level_10, level_30, worst):
    n = np.arange(SAMPLES)
    tone = AMPLITUDE * np.sin(2 * math.pi * SIGNAL_BIN * n / SAMPLES)
    for spur_bin, level in ((10, level_10), (30, level_30)):
        tone += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * math.pi * spur_bin * n / SAMPLES + 0.3)
    result = analyse(tone, SIGNAL_BIN)
    assert result.spur_bin == worst
    assert result.sfdr_db == pytest.approx(72, abs=0.01)


def test_dc_is_not_a_spur():
    result = analyse(record(offset_a=1.7, offset_b=1.7), SIGNAL_BIN)
    assert result.sfdr_db > 200


@pytest.mark.parametrize("samples, signal_bin, message", [
    (np.zeros(8), 3, "fewer than 16"),
    (np.zeros(127), 63, "odd"),
    (record(), 0, "outside"),
    (record(), 64, "outside"),
    (record(), 70, "outside"),
    (record(), -1, "outside"),
    (record(), 62.5, "outside"),
])
def test_bad_arguments_fail(samples, signal_bin, message):
    with pytest.raises(SpectrumError, match=message):
        analyse(samples, signal_bin)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample_fails(bad):
    samples = record()
    samples[17] = bad
    with pytest.raises(SpectrumError, match="sample 17"):
        analyse(samples, SIGNAL_BIN)


def test_signal_not_largest_fails():
    samples = record() + 2 * AMPLITUDE * np.cos(2 * math.pi * 20 * np.arange(SAMPLES) / SAMPLES)
    with pytest.raises(SpectrumError, match="bin 20"):
        analyse(samples, SIGNAL_BIN)
    with pytest.raises(SpectrumError, match="bin 63"):
        analyse(record(), 20)
