"""Known-answer tests of the interpolator figures in khutap/interp.py."""

import numpy as np
import pytest

from khutap import interp, wave
from rawfile import clock

T = 1.25e-9
LSB = T / 64
LATENCY = 0.43e-9
CYCLES = 3
START = 2e-9


def sweep(phases, duty=0.5):
    """Edge lists of a staircase: code c holds out at phases[c] after ck0 for CYCLES cycles."""
    ck0 = START + T * np.arange(64 * CYCLES + 4)
    rises, falls = [], []
    for code, phase in enumerate(phases):
        for cycle in range(CYCLES):
            at = ck0[code * CYCLES + cycle] + LATENCY + phase
            rises.append(at)
            falls.append(at + duty[code] * T if np.ndim(duty) else at + duty * T)
    starts = ck0[np.arange(64) * CYCLES] + 1.5 * T
    return ck0, np.array(rises), np.array(falls), starts


def ideal():
    return LSB * np.arange(64)


def test_ideal_staircase_reads_zero():
    ck0, rises, falls, starts = sweep(ideal())
    phases = interp.code_phases(ck0, rises, starts, T)
    assert phases[1] - phases[0] == pytest.approx(LSB, abs=1e-15)
    dnl, inl, monotonic, _ = interp.linearity(phases, T)
    assert dnl == pytest.approx(0, abs=1e-6)
    assert inl == pytest.approx(0, abs=1e-6)
    assert monotonic


def test_phase_against_ck0_known():
    ck0, rises, falls, starts = sweep(ideal())
    phases = interp.code_phases(ck0, rises, starts, T)
    assert phases[10] == pytest.approx(LATENCY + 10 * LSB, abs=1e-15)


def test_one_long_step_gives_its_dnl():
    phases = ideal()
    phases[20:] += 0.3 * LSB
    dnl, inl, monotonic, worst = interp.linearity(phases, T)
    # step 19 -> 20 is 1.3 LSB and the wrap 63 -> 0 is 0.7 LSB
    assert dnl == pytest.approx(0.3, abs=1e-6)
    assert worst in (19, 63)
    assert monotonic


def test_factor_of_two_shows():
    # every step at 2 LSB goes round twice: not a sweep of one cycle
    phases = (2 * LSB * np.arange(64)) % T
    dnl, _, monotonic, _ = interp.linearity(phases, T)
    assert dnl == pytest.approx(1.0, abs=1e-6)
    assert not monotonic
    # half steps never close the circle
    dnl, _, monotonic, _ = interp.linearity(0.5 * LSB * np.arange(64), T)
    assert dnl > 1
    assert not monotonic


def test_negative_step_is_not_monotonic():
    phases = ideal()
    phases[33] -= 1.4 * LSB
    dnl, _, monotonic, worst = interp.linearity(phases, T)
    assert not monotonic
    assert worst in (32, 33)
    assert dnl == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(5, 50), (50, 5)])
def test_worst_in_both_orders(first, second):
    phases = ideal()
    phases[first + 1:] += 0.2 * LSB
    phases[second + 1:] -= 0.45 * LSB
    dnl, _, _, worst = interp.linearity(phases, T)
    assert dnl == pytest.approx(0.45, abs=1e-6)
    assert worst == second


def test_inl_known():
    # a bow of +-0.25 LSB about the ideal line
    bow = 0.25 * LSB * np.sin(2 * np.pi * np.arange(64) / 64)
    _, inl, monotonic, _ = interp.linearity(ideal() + bow, T)
    assert inl == pytest.approx(0.25, abs=0.01)
    assert monotonic


def test_swapped_edges_show():
    # falling edges read as rising: the duty read is the complement, and a duty that moves with
    # the code shows in the steps
    duty = 0.45 + 0.001 * np.arange(64)
    ck0, rises, falls, starts = sweep(ideal(), duty)
    good = interp.duties(rises, falls, starts, T)
    assert good == pytest.approx(100 * duty, abs=1e-6)
    assert interp.spread(good) == pytest.approx(6.3, abs=1e-6)
    swapped = interp.duties(falls, rises, starts, T)
    assert swapped == pytest.approx(100 - 100 * duty, abs=1e-6)
    # read on the falls, the steps grow by 0.064 LSB and the wrap 63 -> 0 takes back 4.03 LSB
    dnl, _, monotonic, worst = interp.linearity(interp.code_phases(ck0, falls, starts, T), T)
    assert dnl == pytest.approx(0.063 * 64, abs=1e-3)
    assert worst == 63
    assert not monotonic


def test_duty_spread_both_orders():
    for where in (3, 60):
        duty = np.full(64, 0.5)
        duty[where] = 0.507
        _, rises, falls, starts = sweep(ideal(), duty)
        assert interp.spread(interp.duties(rises, falls, starts, T)) == pytest.approx(0.7, abs=1e-6)


def test_missing_edge_fails():
    ck0, rises, falls, starts = sweep(ideal())
    with pytest.raises(wave.MeasureError):
        interp.code_phases(ck0, np.delete(rises, np.s_[30 * CYCLES:31 * CYCLES]), starts, T)
    with pytest.raises(wave.MeasureError):
        interp.duties(rises, np.delete(falls, np.s_[30 * CYCLES:31 * CYCLES]), starts, T)
    with pytest.raises(wave.MeasureError):
        interp.code_phases([], rises, starts, T)


def test_garbled_input_fails():
    ck0, rises, falls, starts = sweep(ideal())
    bad = rises.copy()
    bad[40] = np.nan
    with pytest.raises(wave.MeasureError):
        interp.code_phases(ck0, bad, starts, T)
    with pytest.raises(wave.MeasureError):
        interp.linearity([0.0], T)
    with pytest.raises(wave.MeasureError):
        interp.spread([])


def test_transitions_known():
    time = np.arange(0, 20 * T, 1e-12)
    volts = clock(time, T, 0.5, edge=200e-12)
    rise = interp.transitions(time, volts, 0.18, 1.62, rising=True)
    fall = interp.transitions(time, volts, 0.18, 1.62, rising=False)
    assert np.mean(rise) == pytest.approx(160e-12, abs=1e-12)
    assert np.mean(fall) == pytest.approx(160e-12, abs=1e-12)
    # a runt that turns back is no transition
    runt = np.where((time > 3 * T) & (time < 3 * T + 50e-12), 1.0, 0.0)
    assert len(interp.transitions(time, runt, 0.18, 1.62)) == 0


def test_next_vctrl_exact_on_an_exponential():
    td = lambda v: 2e-9 * np.exp(-0.9 * v)  # noqa: E731
    target = 1.275e-9
    answer = np.log(2e-9 / target) / 0.9
    one = interp.next_vctrl([(1.2, td(1.2)), (0.9, td(0.9))], target, 0.35, 1.35, -0.7)
    assert one == pytest.approx(answer, abs=1e-9)
    two = interp.next_vctrl([(1.2, td(1.2)), (0.6, td(0.6)), (0.3, td(0.3))], target, 0.2, 1.35, -0.7)
    assert two == pytest.approx(answer, abs=1e-9)


def test_next_vctrl_stays_inside_the_bracket():
    # a kinked curve: the two nearest points' secant leaves the bracket, the bracket's own does not
    points = [(0.5, 1.6e-9), (0.8, 1.2e-9), (0.9, 1.19e-9)]
    guess = interp.next_vctrl(points, 1.3e-9, 0.35, 1.35, -0.7)
    assert 0.5 < guess < 0.8
    assert guess == pytest.approx(0.5 + np.log(1.3 / 1.6) / (np.log(1.2 / 1.6) / 0.3))


def test_next_vctrl_first_step_and_clamp():
    # one point: the given slope; longer than the target means a higher vctrl
    assert interp.next_vctrl([(0.8, 1.4e-9)], 1.3e-9, 0.35, 1.35, -0.5) == pytest.approx(0.8 + np.log(1.4 / 1.3) / 0.5)
    assert interp.next_vctrl([(0.5, 1.0e-9)], 2e-9, 0.35, 1.35, -0.7) == 0.35


def test_next_vctrl_fails_on_garbled():
    with pytest.raises(wave.MeasureError):
        interp.next_vctrl([], 1e-9, 0.35, 1.35, -0.7)
    with pytest.raises(wave.MeasureError):
        interp.next_vctrl([(0.8, np.inf)], 1e-9, 0.35, 1.35, -0.7)
    with pytest.raises(wave.MeasureError):
        interp.next_vctrl([(0.8, 1e-9)], 1e-9, 0.35, 1.35, 0.7)


def test_schedule_reads_the_last_rise_before_the_change():
    phase = 0.3e-9
    cycles = [4 if code % 8 == 0 else 3 for code in range(64)]
    starts, reads, end = interp.code_schedule(20e-9, T, phase, cycles)
    assert np.all(np.diff(starts) > 0) and end > starts[-1]
    assert starts[1] - starts[0] == pytest.approx(4 * T + LSB)
    assert starts[2] - starts[1] == pytest.approx(3 * T + LSB)
    for code in range(64):
        # out's rises at code c: the grid plus phase plus c LSB
        rises = np.arange(400) * T + phase + code * LSB
        read = rises[rises >= reads[code]][0]
        nxt = starts[code + 1] if code < 63 else end
        assert starts[code] + (cycles[code] - 1) * T < read < nxt
        assert read + 0.45 * T < nxt  # a 45 % pulse ends before the next change


def test_schedule_fails_on_garbled():
    with pytest.raises(wave.MeasureError):
        interp.code_schedule(20e-9, T, 0.3e-9, [3, 0, 3])
    with pytest.raises(wave.MeasureError):
        interp.code_schedule(20e-9, -T, 0.3e-9, [3, 3])
