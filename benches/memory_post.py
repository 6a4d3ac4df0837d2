#!/usr/bin/env python3
"""Channel memory and gain difference at 49.22 MHz from the memory testbench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cotter import fit, held  # noqa: E402

# Schedule of benches/memory.sp
FS_LEVEL = 0.5
F_IN = 49.21875e6
T_FIRST = 122.95e-9
SPACING = 10e-9
PATTERN = {k: level for k, level in enumerate("++++----+-+--+-+", start=10)}
PATTERN.update({26: "-", 27: "+"})
FIRST_SINE = 30
T_SINE = 397.95e-9
READ_DELAY = 0.4e-9
# Next-stage edge after the sampling instant of the same sample (13.6 to 14 ns over the corners)
LATENCY = 14e-9


def channel(data, clock, prefix, threshold):
    """Held values of one channel keyed by sampling instant."""
    edges, values = held.next_stage_samples(data, clock, prefix, threshold, READ_DELAY)
    instants = np.rint((edges - LATENCY - T_FIRST) / SPACING).astype(int)
    misfit = np.abs(edges - LATENCY - T_FIRST - instants * SPACING)
    if misfit.max() > 0.3 * SPACING:
        raise SystemExit(f"memory_post: {prefix} edges lie {misfit.max() * 1e9:.2f} ns off the sampling grid")
    return dict(zip(instants.tolist(), values.tolist()))


def input_at(k):
    """Differential input at sampling instant k."""
    if k in PATTERN:
        return FS_LEVEL if PATTERN[k] == "+" else -FS_LEVEL
    return FS_LEVEL * np.cos(2 * np.pi * F_IN * (T_FIRST + k * SPACING - T_SINE))


def square_part(own, other, name):
    """Levels, held values, previous outputs and following inputs of the square pattern."""
    instants = [k for k in own if 10 <= k <= 25 and k - 1 in other]
    levels = np.array([input_at(k) for k in instants])
    values = np.array([own[k] for k in instants])
    previous = np.array([other[k - 1] for k in instants])
    following = np.array([input_at(k + 1) for k in instants])
    if np.any(np.sign(values) != np.sign(levels)):
        raise SystemExit(f"memory_post: channel {name} held values do not follow the square pattern")
    print(f"memory_post: channel {name} has {len(instants)} square samples")
    return levels, values, previous, following


def sine_part(own, name):
    instants = sorted(k for k in own if k >= FIRST_SINE)
    times = T_FIRST + SPACING * np.array(instants)
    amplitude, phase, offset = fit.sine_fit(times, [own[k] for k in instants], F_IN)
    print(f"memory_post: channel {name} sine from {len(instants)} samples, "
          f"amplitude {amplitude * 1e3:.3f} mV, offset {offset * 1e3:.3f} mV")
    return amplitude, phase


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = held.read_wrdata(run_dir / "memory.txt")
    threshold = float(np.max(data["next_a"])) / 2
    a = channel(data, "next_a", "nsa", threshold)
    b = channel(data, "next_b", "nsb", threshold)

    # Memory and DC gain from the square pattern
    square_a = square_part(a, b, "A")
    square_b = square_part(b, a, "B")
    memory_a = fit.memory_pct(*square_a)
    memory_b = fit.memory_pct(*square_b)
    gain_dc_a = fit.dc_gain(*square_a[:3])
    gain_dc_b = fit.dc_gain(*square_b[:3])

    # Gain and phase from the sine
    amplitude_a, phase_a = sine_part(a, "A")
    amplitude_b, phase_b = sine_part(b, "B")
    gain_diff_dc = fit.ratio_pct(gain_dc_b, gain_dc_a)
    gain_diff_hf = fit.ratio_pct(amplitude_b, amplitude_a)

    print(f"memory_a_pct = {memory_a:.4f}")
    print(f"memory_b_pct = {memory_b:.4f}")
    print(f"gain_dc_a = {gain_dc_a:.6f}")
    print(f"gain_dc_b = {gain_dc_b:.6f}")
    print(f"gain_hf_a = {amplitude_a / FS_LEVEL:.6f}")
    print(f"gain_hf_b = {amplitude_b / FS_LEVEL:.6f}")
    print(f"gain_diff_dc_pct = {gain_diff_dc:.4f}")
    print(f"gain_diff_hf_pct = {gain_diff_hf:.4f}")
    print(f"gain_diff_step_pct = {gain_diff_hf - gain_diff_dc:.4f}")
    print(f"skew_hf_ps = {fit.phase_to_time(phase_a, phase_b, F_IN) * 1e12:.3f}")


if __name__ == "__main__":
    main()
