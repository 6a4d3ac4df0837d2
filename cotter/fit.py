"""Sine fits and channel memory from held samples."""

import numpy as np

from cotter.held import HeldDataError


def _series(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise HeldDataError(f"{name} must be a 1-D array")
    if length is not None and len(values) != length:
        raise HeldDataError(f"{name} holds {len(values)} values for {length} samples")
    if not np.all(np.isfinite(values)):
        raise HeldDataError(f"{name} is not finite")
    return values


def sine_fit(times, values, frequency):
    """Fit amplitude, phase and offset of a sine of known frequency.

    The model is amplitude * sin(2 pi frequency t + phase) + offset.
    Returns (amplitude, phase, offset), phase in (-pi, pi].
    """
    times = _series("times", times)
    values = _series("values", values, len(times))
    if not frequency > 0:
        raise HeldDataError(f"frequency {frequency} is not positive")
    if len(times) < 4:
        raise HeldDataError(f"{len(times)} samples are too few for a three-parameter sine fit")

    # Solve the linear least-squares problem in sine, cosine and offset
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    if np.linalg.matrix_rank(basis, tol=1e-9 * len(times)) < 3:
        raise HeldDataError("sample times do not separate sine, cosine and offset")
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)

    amplitude = float(np.hypot(in_phase, quadrature))
    if amplitude == 0:
        raise HeldDataError("fitted amplitude is zero, so the phase is undefined")
    return amplitude, float(np.arctan2(quadrature, in_phase)), float(offset)


def phase_to_time(phase_a, phase_b, frequency):
    """Time by which B lags A, from two fitted phases, wrapped to half a period."""
    difference = (phase_b - phase_a + np.pi) % (2 * np.pi) - np.pi
    return float(difference / (2 * np.pi * frequency))


def previous_other(times, other_times, other_values, spacing):
    """Held value of the other channel one sample spacing before each time.

    The other channel's sample is taken within a quarter spacing of that
    instant. Returns an array with NaN where none is found.
    """
    times = _series("times", times)
    other_times = _series("other_times", other_times)
    other_values = _series("other_values", other_values, len(other_times))
    previous = np.full(len(times), np.nan)
    for index, time in enumerate(times):
        distance = np.abs(other_times - (time - spacing))
        if distance.size and distance.min() <= spacing / 4:
            previous[index] = other_values[np.argmin(distance)]
    return previous


def memory_pct(levels, held, previous, following=None):
    """Change of a held value per change of the previous held output, in percent.

    Each input level gets an intercept of its own, and the held values are
    fitted jointly against the previous held output of the other channel.
    The input that follows during the hold (following) is an optional second
    regressor, so that crosstalk from it is not taken for memory. Every level
    needs two previous outputs that differ.
    """
    levels = _series("levels", levels)
    held = _series("held", held, len(levels))
    previous = _series("previous", previous, len(levels))
    columns = [previous]
    if following is not None:
        columns.append(_series("following", following, len(levels)))

    # One intercept column per level
    for level in np.unique(levels):
        pick = levels == level
        spread = np.ptp(previous[pick]) if pick.sum() else 0
        if pick.sum() < 2 or spread <= 1e-3 * max(np.max(np.abs(previous[pick])), 1e-12):
            raise HeldDataError(f"level {level:g} has no two distinct previous outputs")
        columns.append(pick.astype(float))

    # Solve and check that every coefficient is determined
    basis = np.column_stack(columns)
    if len(held) <= basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise HeldDataError(f"{len(held)} samples do not determine {basis.shape[1]} coefficients")
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    return 100 * float(coefficients[0])


def dc_gain(levels, held, previous):
    """Gain between the two input levels with the previous output of the same sign.

    This is the gain a slow input sees, memory included.
    """
    levels = _series("levels", levels)
    held = _series("held", held, len(levels))
    previous = _series("previous", previous, len(levels))
    high, low = np.max(levels), np.min(levels)
    if high == low:
        raise HeldDataError("one input level only, so the gain is undefined")

    # Average the samples whose previous output follows their own level
    pick_high = (levels == high) & (previous > 0)
    pick_low = (levels == low) & (previous < 0)
    if not (pick_high.any() and pick_low.any()):
        raise HeldDataError("no sample has a previous output of its own sign at both levels")
    return float((held[pick_high].mean() - held[pick_low].mean()) / (high - low))


def ratio_pct(value_b, value_a):
    """B over A minus one, in percent."""
    if not (np.isfinite(value_a) and np.isfinite(value_b)) or value_a == 0:
        raise HeldDataError(f"cannot divide {value_b} by {value_a}")
    return 100 * (value_b / value_a - 1)
