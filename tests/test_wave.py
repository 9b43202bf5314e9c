"""Known-answer tests of the clock measurements in khutap/wave.py."""

import numpy as np
import pytest

from khutap import wave
from rawfile import clock

T = 1.25e-9
TIME = np.arange(0, 40 * T, 1e-12)


def rises_falls(volts):
    return wave.edges(TIME, volts, 0.9), wave.edges(TIME, volts, 0.9, rising=False)


def test_edges_land_on_known_times():
    volts = clock(TIME, T, 0.5, delay=0.2e-9)
    rises, falls = rises_falls(volts)
    assert rises[:3] == pytest.approx([0.2e-9, 0.2e-9 + T, 0.2e-9 + 2 * T], abs=0.05e-12)
    assert falls[0] == pytest.approx(0.2e-9 + T / 2, abs=0.05e-12)


def test_edges_rejects_unequal_arrays():
    with pytest.raises(wave.MeasureError):
        wave.edges(TIME[:10], TIME[:9], 0.9)


@pytest.mark.parametrize("duty_in", [0.4, 0.5, 0.6, 0.2])
def test_duty_known(duty_in):
    rises, falls = rises_falls(clock(TIME, T, duty_in, delay=0.1e-9))
    assert wave.duty(rises, falls) == pytest.approx(100 * duty_in, abs=0.01)


def test_duty_catches_half_and_double():
    rises, falls = rises_falls(clock(TIME, T, 0.25))
    assert wave.duty(rises, falls) == pytest.approx(25, abs=0.01)
    assert abs(wave.duty(rises, falls) - 50) > 20


def test_duty_catches_swapped_polarity():
    # The complement of a 40 % clock is 60 %: a swapped polarity must show, not pass as 40 %.
    volts = clock(TIME, T, 0.4)
    rises, falls = rises_falls(1.8 - volts)
    assert wave.duty(rises, falls) == pytest.approx(60, abs=0.01)


def test_duty_refuses_swapped_edges():
    rises, falls = rises_falls(clock(TIME, T, 0.4))
    # Falling edges given as rising ones and the other way round still pair up (it is the
    # complement): the answer must be the complement's duty, never the original's.
    assert wave.duty(falls, rises) == pytest.approx(60, abs=0.01)
    # A missing falling edge is an error, not a long high time.
    with pytest.raises(wave.MeasureError):
        wave.duty(rises, np.delete(falls, 5))


def test_duty_needs_two_rises():
    with pytest.raises(wave.MeasureError):
        wave.duty([1e-9], [1.5e-9])


def line(spacings, start=0.3e-9, cycles=20):
    """Rising edges of ck0..ck8 for a line whose stage k delays by spacings[k-1]."""
    ck0 = start + T * np.arange(cycles)
    taps = [ck0]
    for spacing in spacings:
        taps.append(taps[-1] + spacing)
    return taps


def test_tap_spacing_ideal_is_zero():
    worst, spacings = wave.tap_spacing_error(line([T / 8] * 8), T)
    assert worst == pytest.approx(0, abs=1e-15)
    assert spacings == pytest.approx([T / 8] * 8)


@pytest.mark.parametrize("where", [0, 3, 7])
def test_tap_spacing_finds_the_worst_in_both_orders(where):
    spacings = [T / 8] * 8
    spacings[where] += 10e-12
    spacings[(where + 4) % 8] -= 4e-12
    assert wave.tap_spacing_error(line(spacings), T)[0] == pytest.approx(10e-12, abs=1e-15)
    spacings = [T / 8] * 8
    spacings[where] -= 4e-12
    spacings[(where + 4) % 8] += 10e-12
    assert wave.tap_spacing_error(line(spacings), T)[0] == pytest.approx(10e-12, abs=1e-15)


def test_tap_spacing_catches_a_swapped_tap():
    taps = line([T / 8] * 8)
    taps[3], taps[4] = taps[4], taps[3]
    # ck3 and ck4 swapped: stage 3 then follows ck4 and the error is a whole spacing or more.
    assert wave.tap_spacing_error(taps, T)[0] > T / 8 * 0.9


def test_tap_spacing_needs_nine_taps():
    with pytest.raises(wave.MeasureError):
        wave.tap_spacing_error(line([T / 8] * 8)[:8], T)


def test_phase_error_sign_and_size():
    ck0 = 0.3e-9 + T * np.arange(30)
    for error in (+12e-12, -12e-12, -125e-12):
        ck8 = ck0 + T + error
        _, errors = wave.phase_errors(ck0, ck8)
        assert errors == pytest.approx(np.full(len(errors), error), abs=1e-16)
        assert len(errors) in (28, 29)  # the last ck8 edge counts only if a ck0 edge follows it


def test_lock_decision():
    steady = np.full(100, 10e-12)
    assert wave.lock(steady) == (True, pytest.approx(10e-12), pytest.approx(0, abs=1e-18))
    # An error out of bounds once in the window: not locked.
    spike = steady.copy()
    spike[-5] = 30e-12
    assert not wave.lock(spike)[0]
    # A window that still moves by 3 ps between halves: not locked, either way round.
    lead = np.full(36, 5e-12)
    up = np.concatenate([lead, np.full(32, 5e-12), np.full(32, 8e-12)])
    down = np.concatenate([lead, np.full(32, 8e-12), np.full(32, 5e-12)])
    assert not wave.lock(up)[0] and wave.lock(up)[2] == pytest.approx(3e-12)
    assert not wave.lock(down)[0] and wave.lock(down)[2] == pytest.approx(-3e-12)
    # 1 ps of movement is within the 2 ps allowed.
    assert wave.lock(np.concatenate([lead, np.full(32, 5e-12), np.full(32, 6e-12)]))[0]
    # A negative static error is reported by magnitude.
    assert wave.lock(-steady)[1] == pytest.approx(10e-12)


def test_lock_needs_a_full_window():
    with pytest.raises(wave.MeasureError):
        wave.lock(np.zeros(63))


def test_settle_cycles():
    errors = -125e-12 * 0.9 ** np.arange(100)
    # within 10 % of the step once 0.9**n <= 0.1: n = 22
    assert wave.settle_cycles(errors, 0.0) == 22
    # The same step settling onto a static error of -13 ps: measured about that value.
    assert wave.settle_cycles(errors - 13e-12, -13e-12) == 22
    # Measured against 0 instead, -20 ps of static error never 'settles': the final value matters.
    with pytest.raises(wave.MeasureError):
        wave.settle_cycles(errors - 20e-12, 0.0)
    with pytest.raises(wave.MeasureError):
        wave.settle_cycles(-125e-12 * 0.99 ** np.arange(100), 0.0)


def test_stage_delays_sum_to_the_line():
    spacings = [150e-12, 160e-12, 155e-12, 149e-12, 158e-12, 151e-12, 157e-12, 160e-12]
    taps = line(spacings)
    delays = wave.stage_delays(taps, 2 * T, 4 * T)
    assert delays == pytest.approx(spacings, abs=1e-16)
    assert sum(delays) == pytest.approx(sum(spacings))


def test_stage_delays_long_line():
    # A line of 2.6 T: every stage still reads in a window shorter than the line.
    taps = line([2.6 * T / 8] * 8)
    assert sum(wave.stage_delays(taps, 5 * T, 6 * T)) == pytest.approx(2.6 * T)
    with pytest.raises(wave.MeasureError):
        wave.stage_delays(taps, 100 * T, 101 * T)
