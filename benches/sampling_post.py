#!/usr/bin/env python3
"""Channel offsets and sampling skew from the sampling testbench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cotter import held  # noqa: E402

# Schedule of benches/sampling.sp, in seconds
SLOPE = 80e6
# Windows on the next-stage edges, which follow the sampling instants by about 14 ns
# A held value carries a small share of the input at its next-stage edge, through
# the tracking channel's open summing switch. Each window therefore keeps only the
# samples whose instant and edge fall in the same input phase.
PHASES = {"zero": (280e-9, 318e-9), "rising": (334e-9, 368e-9), "falling": (384e-9, 418e-9)}
READ_DELAY = 0.4e-9


def channel(data, clock, prefix, threshold):
    edges, values = held.next_stage_samples(data, clock, prefix, threshold, READ_DELAY)
    means = {}
    for phase, (start, stop) in PHASES.items():
        pick = (edges >= start) & (edges <= stop)
        if pick.sum() < 2:
            raise SystemExit(f"sampling_post: fewer than two {phase} samples on {prefix}")
        means[phase] = float(values[pick].mean())
    return means


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = held.read_wrdata(run_dir / "sampling.txt")
    threshold = float(np.max(data["next_a"])) / 2
    a = channel(data, "next_a", "nsa", threshold)
    b = channel(data, "next_b", "nsb", threshold)

    # Offsets from the zero input
    print(f"offset_a_mv = {a['zero'] * 1e3:.4f}")
    print(f"offset_b_mv = {b['zero'] * 1e3:.4f}")
    print(f"offset_diff_mv = {(b['zero'] - a['zero']) * 1e3:.4f}")

    # Sampling instant against the sawtooth zero, from both slopes
    delay_a = (a["rising"] - a["falling"]) / (2 * SLOPE)
    delay_b = (b["rising"] - b["falling"]) / (2 * SLOPE)
    print(f"delay_a_ps = {delay_a * 1e12:.3f}")
    print(f"delay_b_ps = {delay_b * 1e12:.3f}")
    print(f"skew_ps = {(delay_b - delay_a) * 1e12:.4f}")


if __name__ == "__main__":
    main()
