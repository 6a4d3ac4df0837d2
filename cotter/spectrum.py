"""Coherent spectrum of an interleaved record."""

from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 100e6
MIN_SAMPLES = 16


class SpectrumError(ValueError):
    """Raised for a record that cannot be analysed."""


@dataclass(frozen=True)
class Spectrum:
    """Results of one record. Levels in dBc are relative to the signal power."""

    samples: int
    sample_rate: float
    signal_bin: int
    signal_power: float
    spur_bin: int
    spur_dbc: float
    sfdr_db: float
    alias_bin: int
    alias_dbc: float
    nyquist_dbc: float
    harmonic_bins: dict

    def frequency(self, bin_index):
        """Frequency of a bin in Hz."""
        return bin_index * self.sample_rate / self.samples


def interleave(channel_a, channel_b):
    """Merge two channels' samples into one record, A first."""
    channel_a, channel_b = np.asarray(channel_a, dtype=float), np.asarray(channel_b, dtype=float)
    if channel_a.shape != channel_b.shape or channel_a.ndim != 1:
        raise SpectrumError(f"channels hold {channel_a.shape} and {channel_b.shape} samples, not two equal 1-D sets")
    record = np.empty(2 * channel_a.size)
    record[0::2] = channel_a
    record[1::2] = channel_b
    return record


def fold(bin_index, samples):
    """Bin that a frequency of bin_index lands in after sampling, within 0 to samples/2."""
    folded = bin_index % samples
    return samples - folded if folded > samples // 2 else folded


def bin_powers(record):
    """Single-sided mean-square power of each bin from DC to half the sample rate.

    A sine of amplitude A gives A**2/2 in its bin, and a tone of a*(-1)**n at
    half the sample rate gives a**2.
    """
    samples = len(record)
    powers = np.abs(np.fft.rfft(record)) ** 2 / samples**2
    powers[1:samples // 2] *= 2
    return powers


def _dbc(power, signal_power):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power / signal_power))


def analyse(record, signal_bin, sample_rate=SAMPLE_RATE, harmonics=5):
    """Analyse a coherent record with a rectangular window.

    The largest spur is taken over every bin but DC and the signal. The alias
    of an interleaving gain or skew error sits at bin samples/2 - signal_bin,
    and an offset difference puts a tone at bin samples/2.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise SpectrumError("record must be one-dimensional")
    samples = record.size
    if samples < MIN_SAMPLES:
        raise SpectrumError(f"{samples} samples, fewer than {MIN_SAMPLES}")
    if samples % 2:
        raise SpectrumError(f"{samples} samples, an odd number, has no bin at half the sample rate")
    if not np.all(np.isfinite(record)):
        raise SpectrumError(f"sample {int(np.argmax(~np.isfinite(record)))} is not finite")
    if int(signal_bin) != signal_bin or not 0 < signal_bin < samples // 2:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1 to {samples // 2 - 1}")
    signal_bin = int(signal_bin)

    # Find the signal and the largest spur
    powers = bin_powers(record)
    signal_power = float(powers[signal_bin])
    others = powers.copy()
    others[[0, signal_bin]] = -np.inf
    spur_bin = int(np.argmax(others))
    if others[spur_bin] >= signal_power:
        raise SpectrumError(f"bin {spur_bin} is at least as large as the signal in bin {signal_bin}")
    spur_dbc = _dbc(powers[spur_bin], signal_power)

    # Read the interleaving tones
    alias_bin = samples // 2 - signal_bin
    return Spectrum(
        samples=samples,
        sample_rate=sample_rate,
        signal_bin=signal_bin,
        signal_power=signal_power,
        spur_bin=spur_bin,
        spur_dbc=spur_dbc,
        sfdr_db=-spur_dbc,
        alias_bin=alias_bin,
        alias_dbc=_dbc(powers[alias_bin], signal_power),
        nyquist_dbc=_dbc(powers[samples // 2], signal_power),
        harmonic_bins={order: fold(order * signal_bin, samples) for order in range(2, harmonics + 1)},
    )
