"""Comparator decisions against the held outputs they compared."""

import numpy as np

from cotter.held import HeldDataError, crossings  # noqa: F401


def judge(time, difference, az, strobe, decision, threshold, start=0.0):
    """Pair every strobe with the held difference it saw and the decision it gave.

    The truth of a strobe is difference at its rising edge minus difference at
    the last falling edge of az before it. The decision is read at the first
    rising edge of decision's clock after it, which the caller passes as
    (clock, level) in decision. Strobes before start, or without an az edge
    before them or a read after them, are left out.
    Returns (strobe_times, truths, decisions) with decisions as +1 or -1.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    clock, level = (np.asarray(array, dtype=float) for array in decision)

    # Find the edges
    opens = crossings(time, az, threshold, rising=False)
    strobes = crossings(time, strobe, threshold, rising=True)
    reads = crossings(time, clock, threshold, rising=True)

    # Pair them
    kept_times, truths, decisions = [], [], []
    for index, edge in enumerate(strobes):
        if edge < start:
            continue
        before = opens[opens < edge]
        limit = strobes[index + 1] if index + 1 < len(strobes) else time[-1]
        after = reads[(reads > edge) & (reads < limit)]
        if before.size == 0 or after.size == 0:
            continue
        truth = np.interp(edge, time, difference) - np.interp(before[-1], time, difference)
        read = np.interp(after[0], time, level)
        kept_times.append(edge)
        truths.append(truth)
        decisions.append(1 if read > threshold else -1)
    return np.array(kept_times), np.array(truths), np.array(decisions, dtype=int)


def wrong(truths, decisions, smallest):
    """How many decisions of magnitude smallest or more have the wrong sign, and how many were judged."""
    truths, decisions = np.asarray(truths, dtype=float), np.asarray(decisions)
    judged = np.abs(truths) >= smallest
    errors = judged & (np.sign(truths) != decisions)
    return int(errors.sum()), int(judged.sum())


def flip_point(truths, decisions):
    """Difference at which the decisions flip from -1 to +1.

    The cut between two sorted differences with the fewest decisions on the
    wrong side is taken, and its midpoint returned. Ties go to the cut nearest
    the middle of the tied ones. Raises if every decision has one sign.
    """
    truths, decisions = np.asarray(truths, dtype=float), np.asarray(decisions)
    if truths.size == 0 or np.all(decisions == decisions[0]):
        raise HeldDataError("every decision has one sign, so there is no flip point")
    order = np.argsort(truths)
    truths, decisions = truths[order], decisions[order]

    # Count errors for a cut before each point and after the last
    high_below = np.concatenate(([0], np.cumsum(decisions > 0)))
    low_above = np.concatenate((np.cumsum((decisions < 0)[::-1])[::-1], [0]))
    errors = high_below + low_above
    best = np.flatnonzero(errors == errors.min())
    cut = int(best[len(best) // 2])

    # Place the cut between its neighbours
    if cut == 0:
        return float(truths[0])
    if cut == len(truths):
        return float(truths[-1])
    return float((truths[cut - 1] + truths[cut]) / 2)
