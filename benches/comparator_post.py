#!/usr/bin/env python3
"""Comparator decisions in the full circuit against the held outputs they compared."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cotter import decisions, held  # noqa: E402

# One trim step at +FS
SMALLEST = 0.25e-3
# Strobes before this see no stepped input
START = 170e-9


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = held.read_wrdata(run_dir / "comparator.txt")
    supply = float(np.max(data["xdut.strobe"]))
    logic = float(np.max(data["clk_cal"]))
    difference = data["voutp"] - data["voutn"]

    # Pair strobes with truths and reads
    print("comparator_post: pairing strobes with held outputs", file=sys.stderr)
    strobes, truths, signs = decisions.judge(
        data["time"], difference, data["xdut.az"] / supply, data["xdut.strobe"] / supply,
        (data["clk_cal"] / logic, data["cmp"] / logic), 0.5, start=START)
    for edge, truth, sign in zip(strobes, truths, signs):
        print(f"comparator_post: strobe {edge * 1e9:8.2f} ns  B - A {truth * 1e3:+8.4f} mV  "
              f"decision {'above' if sign > 0 else 'below'}", file=sys.stderr)

    # Count and place the flip
    errors, judged = decisions.wrong(truths, signs, SMALLEST)
    print(f"cmp_wrong = {errors}")
    print(f"cmp_decisions = {judged}")

    # Leave the flip point out when there is none
    try:
        threshold = decisions.flip_point(truths, signs)
    except held.HeldDataError as error:
        print(f"comparator_post: {error}, cmp_threshold_uv left out", file=sys.stderr)
        return
    print(f"cmp_threshold_uv = {threshold * 1e6:.1f}")


if __name__ == "__main__":
    main()
