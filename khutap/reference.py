"""Figures of the ten reference cycles: the line's count, the tap pattern read, the correction's sign."""

import numpy as np

from khutap import wave


def count(ck0, ck8, period, start, stop):
    """Edge k of ck8 against edge k+1 of ck0, both counted from the run's start, for the ck8
    edges in [start, stop]: the line holds one period when each lies within T/4 of it.
    Returns (right, worst |t8[k] - t0[k+1]| in s, pairs read)."""
    ck0, ck8 = np.asarray(ck0, float), np.asarray(ck8, float)
    picked = [k for k, at in enumerate(ck8) if start <= at <= stop]
    if len(picked) < 2:
        raise wave.MeasureError(f"{len(picked)} ck8 edges in the window")
    if picked[-1] + 1 >= len(ck0):
        raise wave.MeasureError("ck0 has no edge after the window's last ck8 edge")
    gaps = np.array([ck8[k] - ck0[k + 1] for k in picked])
    worst = float(np.max(np.abs(gaps)))
    return bool(worst < period / 4), worst, len(picked)


def pattern(time, taps, reads, clock, vdd, start, stop, guard=15e-12):
    """The sampler's reads against the taps themselves: at each clock rise r in [start, stop]
    tap k's level, and q_k just before the next rise (the second rank holds r's read for a
    cycle). Reads where tap k has an edge within guard of r are not compared.
    taps, reads: {k: waveform} for k = 1..8. Returns (compared, wrong, [(r, k), ...] wrong)."""
    time = np.asarray(time, float)
    if sorted(taps) != sorted(reads) or not taps:
        raise wave.MeasureError(f"taps {sorted(taps)} and reads {sorted(reads)} differ")
    rises = np.asarray(clock, float)
    inside = [i for i, r in enumerate(rises[:-1]) if start <= r <= stop]
    if not inside:
        raise wave.MeasureError("no clock rise in the pattern window")
    compared, wrong = 0, []
    for k in sorted(taps):
        tap = np.asarray(taps[k], float)
        moves = np.concatenate([wave.edges(time, tap, vdd / 2), wave.edges(time, tap, vdd / 2, rising=False)])
        for i in inside:
            r, after = rises[i], rises[i + 1]
            if len(moves) and np.min(np.abs(moves - r)) < guard:
                continue
            want = np.interp(r, time, tap) > vdd / 2
            read = np.interp(after - 0.1 * (after - r), time, np.asarray(reads[k], float)) > vdd / 2
            compared += 1
            if want != read:
                wrong.append((float(r), k))
    if not compared:
        raise wave.MeasureError("every tap read sat on an edge")
    return compared, len(wrong), wrong


def correction(errors, v_first, v_last, slope, tail=3):
    """The loop's correction from a known start error: errors (ck8 - ck0, s) of the cycles after
    start, vctrl at start and at the end, slope = dTd/dvctrl of the kept band (s/V). Right when
    vctrl moved so that the line's delay moves against the first error, and the mean of the last
    tail errors is smaller in size than the first. Returns (right, shrink ratio, vctrl's move)."""
    errors = np.asarray(errors, float)
    if len(errors) < tail + 1 or not np.all(np.isfinite(errors)):
        raise wave.MeasureError(f"correction needs {tail + 1} finite errors, got {len(errors)}")
    if not slope < 0:
        raise wave.MeasureError(f"the line's delay does not fall with vctrl (slope {slope:.3g} s/V)")
    if errors[0] == 0:
        raise wave.MeasureError("no start error to correct")
    moved = v_last - v_first
    against = np.sign(moved * slope) == -np.sign(errors[0])
    ratio = float(abs(np.mean(errors[-tail:])) / abs(errors[0]))
    return bool(against and ratio < 1), ratio, float(moved)
