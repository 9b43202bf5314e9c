"""Delay-line figures from tap waveforms: delay, pulse passage, band overlap, spacing at lock."""

import numpy as np

from khutap import wave


def passes(rises, falls, start, stop, period):
    """Whether every tap toggles once a cycle in [start, stop]; with each tap's duty (%).

    rises, falls: one array of edge times a tap. A tap passes when its cycles in the window
    are the input's (within 10 %) and each holds one fall. Returns (ok, duties), duties NaN
    for a tap that does not pass.
    """
    if len(rises) != len(falls) or not len(rises):
        raise wave.MeasureError("passes needs the rising and falling edges of every tap")
    if not stop - start >= 2.5 * period:
        raise wave.MeasureError(f"window {stop - start:.3g} s holds no two whole cycles of {period:.3g} s")
    duties = []
    for up, down in zip(rises, falls):
        try:
            inside = wave.window(up, start, stop)
            if len(inside) < 3 or np.any(np.abs(np.diff(inside) / period - 1) > 0.1):
                raise wave.MeasureError("not one edge a cycle")
            duties.append(wave.duty(up, down, start, stop))
        except wave.MeasureError:
            duties.append(np.nan)
    duties = np.array(duties)
    return bool(np.all(np.isfinite(duties))), duties


def delay(rises, start, stop):
    """Line delay ck0 to ck8: the sum of the mean stage delays of edges launched in [start, stop]."""
    if len(rises) != 9:
        raise wave.MeasureError(f"the line has nine taps, got {len(rises)}")
    return float(sum(wave.stage_delays(rises, start, stop)))


def held_delay(rises, start, stop, period, settled):
    """Line delay of each whole input cycle in [start, stop] (edges launched in [start + kT,
    start + (k+1)T)), the last one's stage gaps, and the most the last three moved a cycle.
    start follows the first edge's arrival at ck8; a cycle in which a stage launched no edge
    (a pulse lost while the bias settles) reads NaN. Raises where one of the last three is
    NaN or the delay still moves settled or more a cycle."""
    cycles = int((stop - start) / period + 1e-9)
    if cycles < 3:
        raise wave.MeasureError(f"a held delay needs three whole cycles, got {cycles}")
    edge = 1e-6 * period  # half-open windows: an edge on a boundary is read once
    gaps = []
    for k in range(cycles):
        try:
            gaps.append(spacings(rises, start + k * period, start + (k + 1) * period - edge))
        except wave.MeasureError:
            gaps.append(np.full(8, np.nan))
    delays = np.array([float(np.sum(one)) for one in gaps])
    if not np.all(np.isfinite(delays[-3:])):
        raise wave.MeasureError(f"a stage launched no edge in one of the last three of {cycles} cycles")
    move = float(np.max(np.abs(np.diff(delays[-3:]))))
    if not move < settled:
        raise wave.MeasureError(f"the delay still moves {move * 1e12:.2f} ps a cycle after {cycles} cycles "
                                f"(last {delays[-1] * 1e12:.1f} ps)")
    return delays, gaps[-1], move


def spacings(rises, start, stop):
    """Mean spacing of taps k-1 to k, k = 1..8, for edges launched in [start, stop]."""
    if len(rises) != 9:
        raise wave.MeasureError(f"the line has nine taps, got {len(rises)}")
    return np.array(wave.stage_delays(rises, start, stop))


def at_delay(points, target):
    """Linear interpolation of per-point vectors to the point whose line delay is target.

    points: [(delay, vector), ...] from runs at two or more vctrl values of one band. The two
    nearest points that bracket target are used; raises when none bracket it.
    """
    points = sorted(points, key=lambda p: p[0])
    for (d0, v0), (d1, v1) in zip(points[:-1], points[1:]):
        if d0 <= target <= d1 and d1 > d0:
            share = (target - d0) / (d1 - d0)
            return np.asarray(v0, float) + share * (np.asarray(v1, float) - np.asarray(v0, float))
    raise wave.MeasureError(f"no two points bracket {target:.4g} s: {[round(p[0] * 1e12) for p in points]} ps")


def vctrl_for(curve, target):
    """The vctrl at which the line's delay is target, on one band's measured (vctrl, Td) points;
    None where target lies outside them."""
    points = sorted((v, td) for v, td in curve if np.isfinite(td))
    xs, ys = np.array([p[0] for p in points]), np.array([p[1] for p in points])
    if len(ys) < 2 or not np.all(np.diff(ys) < 0):
        raise wave.MeasureError(f"the line's delay does not fall with vctrl: {[(round(x, 3), round(y * 1e12)) for x, y in points]}")
    if not ys[-1] <= target <= ys[0]:
        return None
    return float(np.interp(target, ys[::-1], xs[::-1]))


def td_at(curve, volts):
    """The line's delay at volts on one band's measured (vctrl, Td) points."""
    points = sorted((v, td) for v, td in curve if np.isfinite(td))
    return float(np.interp(volts, [p[0] for p in points], [p[1] for p in points]))


def spacing_error(gaps, period):
    """Worst |gap - T/8| over the eight taps (seconds), and its tap k (1..8)."""
    gaps = np.asarray(gaps, float)
    if gaps.shape != (8,) or not np.all(np.isfinite(gaps)):
        raise wave.MeasureError(f"spacing needs eight finite tap gaps, got {gaps}")
    errors = np.abs(gaps - period / 8)
    return float(errors.max()), int(errors.argmax()) + 1


def overlap(slow, fast):
    """Least overlap of adjacent bands, percent of the narrower band's span.

    slow[b], fast[b]: band b's delay at the lowest and highest vctrl. Band b+1 is the slower;
    the overlap of b and b+1 is slow[b] - fast[b+1]. Returns (worst, per pair).
    """
    slow, fast = np.asarray(slow, float), np.asarray(fast, float)
    if slow.shape != fast.shape or len(slow) < 2 or not np.all(np.isfinite(slow)) or not np.all(np.isfinite(fast)):
        raise wave.MeasureError("overlap needs finite band end delays, two bands or more")
    if np.any(slow <= fast):
        raise wave.MeasureError("a band's delay does not fall with vctrl")
    span = slow - fast
    pairs = [100 * (slow[b] - fast[b + 1]) / min(span[b], span[b + 1]) for b in range(len(slow) - 1)]
    return float(min(pairs)), pairs


def drift(duties):
    """Duty drift down the line: |duty(ck8) - duty(ck0)|, percent points."""
    duties = np.asarray(duties, float)
    if len(duties) != 9 or not np.all(np.isfinite(duties)):
        raise wave.MeasureError("drift needs the duty of all nine taps")
    return float(abs(duties[8] - duties[0]))


def lowest_passing(results):
    """The lowest vctrl down to which every point of a band passed, from {vctrl: passed};
    None when the highest did not."""
    if not results:
        raise wave.MeasureError("no pass results")
    lowest = None
    for volts in sorted(results, reverse=True):
        if not results[volts]:
            break
        lowest = volts
    return lowest


def window_margin(vlock, vlo, vstart):
    """The lock point's distance to the nearer end of vlo..vstart, V; negative outside it."""
    if not all(np.isfinite([vlock, vlo, vstart])) or vlo >= vstart:
        raise wave.MeasureError(f"no window: vlock {vlock}, vlo {vlo}, vstart {vstart}")
    return min(vlock - vlo, vstart - vlock)
