#!/usr/bin/env python3
"""Plot the spectrum of a held-sample record."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cotter import spectrum  # noqa: E402

SIGNAL_BIN = 63


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_spectrum.py RECORD PNG")
    record = np.loadtxt(sys.argv[1])
    result = spectrum.analyse(record, SIGNAL_BIN)
    powers = spectrum.bin_powers(record)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(powers / result.signal_power)
    freq = np.arange(len(powers)) * result.sample_rate / result.samples / 1e6

    # Draw bins as stems from the floor
    floor = -120
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(freq, floor, np.maximum(level, floor), color="tab:blue", linewidth=1.2)
    axes.set_ylim(floor, 5)
    axes.set_xlim(0, 50)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Held output, 128 samples at 100 MS/s, SFDR {result.sfdr_db:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_spectrum: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
