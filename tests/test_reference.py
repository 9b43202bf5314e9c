"""Known-answer tests of the reference run's figures in khutap/reference.py."""

import numpy as np
import pytest

from khutap import reference, wave
from rawfile import clock

T = 1.25e-9
TIME = np.arange(0, 16 * T, 1e-12)


def line(td, d0=0.3e-9, duty=0.5):
    """ck0..ck8 of a line of delay td, ck0 at d0: waveforms and their rises."""
    taps = {k: clock(TIME, T, duty, delay=d0 + k * td / 8) for k in range(9)}
    rises = {k: wave.edges(TIME, v, 0.9) for k, v in taps.items()}
    # edge 0 of every tap is the line's first pulse
    return taps, {k: r[r > d0 + k * td / 8 - 1e-12] for k, r in rises.items()}


def test_count_right_at_one_period():
    _, rises = line(T - 20e-12)
    right, worst, pairs = reference.count(rises[0], rises[8], T, 4 * T, 12 * T)
    assert right and worst == pytest.approx(20e-12, abs=0.5e-12) and pairs >= 7


def test_count_catches_two_periods_and_none():
    _, rises = line(T - 20e-12)
    # a line of 2T: ck8's edge k lands on ck0's k+2; the same edges with ck8 shifted by a cycle
    right, worst, _ = reference.count(rises[0], rises[8][1:], T, 4 * T, 12 * T)
    assert not right and worst == pytest.approx(T - 20e-12, abs=1e-12)
    right, _, _ = reference.count(rises[0], np.concatenate([[0.1e-9], rises[8]]), T, 4 * T, 12 * T)
    assert not right


def test_count_needs_edges():
    _, rises = line(T)
    with pytest.raises(wave.MeasureError):
        reference.count(rises[0], rises[8], T, 20 * T, 30 * T)
    with pytest.raises(wave.MeasureError):
        reference.count(rises[0][:5], rises[8], T, 4 * T, 12 * T)


def sampled(taps, rises, swap=None):
    """The sampler's q_k: tap k at each ck0 rise, held till the next (a cycle late as rank 2)."""
    reads = {}
    for k in range(1, 9):
        source = taps[swap.get(k, k) if swap else k]
        levels = np.interp(rises[0], TIME, source) > 0.9
        index = np.searchsorted(rises[0], TIME, side="right") - 1
        reads[k] = np.where(index >= 0, 1.8 * levels[np.clip(index, 0, None)], 0.0)
    return reads


def test_pattern_true_reads():
    taps, rises = line(T)
    reads = sampled(taps, rises)
    compared, wrong, _ = reference.pattern(TIME, {k: taps[k] for k in range(1, 9)}, reads, rises[0], 1.8, 3 * T, 12 * T)
    # taps 4 and 8 sit on an edge at each ck0 rise (50 % duty, Td = T): not compared
    assert wrong == 0 and compared == 6 * 9
    levels = [np.interp(rises[0][5], TIME, taps[k]) > 0.9 for k in range(1, 9)]
    assert levels == [False, False, False, True, True, True, True, True][:3] + levels[3:4] + [True] * 4


def test_pattern_catches_swapped_reads():
    taps, rises = line(T)
    reads = sampled(taps, rises, swap={2: 6, 6: 2})
    _, wrong, where = reference.pattern(TIME, {k: taps[k] for k in range(1, 9)}, reads, rises[0], 1.8, 3 * T, 12 * T)
    assert wrong == 2 * 9 and {k for _, k in where} == {2, 6}


def test_pattern_garbled_input():
    taps, rises = line(T)
    with pytest.raises(wave.MeasureError):
        reference.pattern(TIME, {k: taps[k] for k in range(1, 9)}, {k: taps[k] for k in range(1, 8)}, rises[0], 1.8, 3 * T, 12 * T)
    with pytest.raises(wave.MeasureError):
        reference.pattern(TIME, {k: taps[k] for k in range(1, 9)}, sampled(taps, rises), rises[0], 1.8, 30 * T, 40 * T)


SLOPE = -1.4e-9   # s/V: delay falls with vctrl


def test_correction_right_sign():
    # ck8 20 ps early (line short): vctrl must fall so the line lengthens
    errors = -20e-12 * 0.8 ** np.arange(10)
    right, ratio, moved = reference.correction(errors, 0.80, 0.79, SLOPE)
    assert right and ratio == pytest.approx(np.mean(0.8 ** np.arange(7, 10)), rel=1e-6) and moved == pytest.approx(-0.01)


def test_correction_wrong_sign_caught():
    errors = -20e-12 * 0.8 ** np.arange(10)
    assert not reference.correction(errors, 0.80, 0.81, SLOPE)[0]          # vctrl went the wrong way
    assert not reference.correction(-20e-12 * 1.1 ** np.arange(10), 0.80, 0.79, SLOPE)[0]   # error grew
    assert reference.correction(-errors, 0.80, 0.81, SLOPE)[0]              # ck8 late: vctrl rises


def test_correction_garbled():
    with pytest.raises(wave.MeasureError):
        reference.correction([1e-12, np.nan, 0, 0, 0], 0.8, 0.79, SLOPE)
    with pytest.raises(wave.MeasureError):
        reference.correction(-20e-12 * np.ones(10), 0.8, 0.79, -SLOPE)
    with pytest.raises(wave.MeasureError):
        reference.correction([0.0] * 10, 0.8, 0.79, SLOPE)
