#!/usr/bin/env python3
"""Top testbench figures from the held samples on the next stage."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cotter import held, spectrum  # noqa: E402

# Input schedule of benches/top.sp, in seconds
FS_LEVEL = 0.5
RESET_RELEASE = 400e-9
WINDOWS = {
    "untrimmed_pos": (190e-9, 250e-9, +FS_LEVEL),
    "untrimmed_neg": (290e-9, 350e-9, -FS_LEVEL),
    "trimmed_neg": (1340e-9, 1400e-9, -FS_LEVEL),
}
SINE_FIRST_EDGE = 1440e-9
RECORD = 128
SIGNAL_BIN = 63
CAL_DEADLINE = 1240e-9
TRIMMED_POS_END = 1300e-9

# B samples the final code about 8 ns after cal_done and reaches the next stage
# about 14 ns later, so the trimmed +FS window opens this long after cal_done.
TRIM_SETTLED = 25e-9

# Held value follows the next-stage edge by this much
READ_DELAY = 0.4e-9
# Sampling instant of a channel, measured back from its next-stage edge
SAMPLE_LEAD = 14e-9


def window_mean(edges, values, window, data, name):
    start, stop, level = window
    pick = (edges >= start) & (edges <= stop)
    if pick.sum() < 2:
        raise SystemExit(f"top_post: fewer than two {name} samples in {start*1e9:.0f} to {stop*1e9:.0f} ns")

    # Check the input really sat at the level the window expects
    applied = np.interp(edges[pick] - SAMPLE_LEAD, data["time"], data["vdiff"])
    if np.max(np.abs(applied - level)) > 1e-3:
        raise SystemExit(f"top_post: input was not {level:+.2f} V for the {name} window")
    return float(values[pick].mean())


def code_at(data, times, threshold):
    code = np.zeros(len(times), dtype=int)
    for bit in range(6):
        level = np.interp(times, data["time"], data[f"trim{bit}"])
        code += (level > threshold).astype(int) << bit
    return code


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = held.read_wrdata(run_dir / "top.txt")
    vdd_half = float(np.max(data["next_a"])) / 2
    dvdd_half = float(np.max(data["rst_n"])) / 2

    edges_a, held_a = held.next_stage_samples(data, "next_a", "nsa", vdd_half, READ_DELAY)
    edges_b, held_b = held.next_stage_samples(data, "next_b", "nsb", vdd_half, READ_DELAY)
    print(f"top_post: {len(edges_a)} held samples on A, {len(edges_b)} on B")

    # Calibration time
    done = np.nonzero(data["cal_done"] > dvdd_half)[0]
    if len(done) == 0:
        raise SystemExit("top_post: cal_done never rose")
    t_done = data["time"][done[0]]
    if t_done > CAL_DEADLINE:
        raise SystemExit(f"top_post: calibration ended at {t_done*1e9:.0f} ns, too late for the trimmed +FS window")
    print(f"cal_cycles = {int(np.ceil((t_done - RESET_RELEASE) / 10e-9))}")
    windows = dict(WINDOWS, trimmed_pos=(t_done + TRIM_SETTLED, TRIMMED_POS_END, +FS_LEVEL))
    print(f"final_code = {code_at(data, np.array([data['time'][-1]]), dvdd_half)[0]}")

    # Gain and offset of each channel, before and after trim
    results = {}
    for stage in ("untrimmed", "trimmed"):
        means = {}
        for channel, edges, values in (("a", edges_a, held_a), ("b", edges_b, held_b)):
            for sign in ("pos", "neg"):
                name = f"{stage}_{sign}"
                means[channel, sign] = window_mean(edges, values, windows[name], data, f"{name} {channel}")
        for channel in ("a", "b"):
            results[stage, channel] = held.gain_offset(
                means[channel, "pos"], means[channel, "neg"], FS_LEVEL / 2, -FS_LEVEL / 2
            )
    gain_untrimmed = held.mismatch_pct(results["untrimmed", "a"][0], results["untrimmed", "b"][0])
    gain_trimmed = held.mismatch_pct(results["trimmed", "a"][0], results["trimmed", "b"][0])
    offset_a = results["trimmed", "a"][1]
    offset_b = results["trimmed", "b"][1]
    print(f"gain_a = {results['trimmed', 'a'][0]:.6f}")
    print(f"gain_b = {results['trimmed', 'b'][0]:.6f}")
    print(f"gain_mismatch_untrimmed_pct = {gain_untrimmed:.5f}")
    print(f"gain_mismatch_pct = {gain_trimmed:.5f}")
    print(f"offset_mv = {(offset_a + offset_b) / 2 * 1e3:.4f}")
    print(f"offset_diff_mv = {(offset_b - offset_a) * 1e3:.4f}")

    # Gain step of channel B between code 32 and the second trial code
    sample_b = edges_b - SAMPLE_LEAD
    stable = code_at(data, sample_b, dvdd_half) == code_at(data, sample_b - 5e-9, dvdd_half)
    codes = code_at(data, sample_b, dvdd_half)
    search = (edges_b > RESET_RELEASE) & (edges_b < t_done) & stable
    at_mid = search & (codes == 32)
    second = search & ((codes == 16) | (codes == 48))
    if at_mid.sum() < 2 or second.sum() < 2:
        raise SystemExit("top_post: too few B samples at code 32 or at the second trial code")
    mid = held_b[at_mid].mean()
    step_pct = 100 * abs(held_b[second].mean() - mid) / abs(mid)
    print(f"trim_step_pct = {step_pct:.4f}")

    # Held output drift while the next stage samples (events at 9.0, 9.3 and 9.6 ns)
    vout = data["voutp"] - data["voutn"]
    edge = edges_b[(edges_b > windows["trimmed_pos"][0]) & (edges_b < windows["trimmed_pos"][1])][0]
    at = [np.interp(edge + delay, data["time"], vout) for delay in (0.0, 0.3e-9, 0.6e-9)]
    print(f"hold_drift_93_mv = {(at[1] - at[0]) * 1e3:.4f}")
    print(f"hold_drift_96_mv = {(at[2] - at[0]) * 1e3:.4f}")

    # Spectrum of the interleaved record
    edges = np.concatenate([edges_a, edges_b])
    values = np.concatenate([held_a, held_b])
    order = np.argsort(edges)
    edges, values = edges[order], values[order]
    first = np.nonzero(edges >= SINE_FIRST_EDGE)[0]
    if len(first) == 0 or first[0] + RECORD > len(edges):
        raise SystemExit("top_post: the sine record is shorter than 128 samples")
    record = values[first[0]:first[0] + RECORD]
    spacing = np.diff(edges[first[0]:first[0] + RECORD])
    if np.max(np.abs(spacing - 10e-9)) > 0.5e-9:
        raise SystemExit("top_post: held samples of the record are not 10 ns apart")
    np.savetxt(run_dir / "record.txt", record)
    result = spectrum.analyse(record, SIGNAL_BIN)
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"spur_alias_dbc = {result.alias_dbc:.3f}")
    print(f"tone_half_dbc = {result.nyquist_dbc:.3f}")
    print(f"worst_spur_bin = {result.spur_bin}")


if __name__ == "__main__":
    main()
