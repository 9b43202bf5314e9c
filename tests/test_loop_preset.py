"""The loop bench's band search (benches/loop.py) and the line-curve preset (khutap/line.py), on known line curves."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from khutap import line

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

T = 1.25e-9


def test_band_search_keeps_the_band_below_the_first_long_one():
    assert loop.pick_band([0.6e-9, 0.9e-9, 1.3e-9, 1.9e-9], T) == 1
    assert loop.pick_band([0.6e-9, 0.9e-9, 1.1e-9, np.inf], T) == 2
    # Band 0 already long: band 0 is kept (the logic sets no_band there).
    assert loop.pick_band([1.3e-9, 1.6e-9, 2.0e-9, 2.5e-9], T) == 0
    # Every band short: the slowest band.
    assert loop.pick_band([0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9], T) == 3
    # Exactly T counts as not shorter.
    assert loop.pick_band([0.9e-9, T, 1.5e-9, 2e-9], T) == 0


def test_preset_lands_on_the_target_delay():
    curve = [(1.35, 0.82e-9), (1.1, 0.87e-9), (0.85, 0.98e-9), (0.6, 1.25e-9)]
    v0 = line.vctrl_for(curve, 0.9 * T)
    # 1125 ps lies between 0.98 ns at 0.85 V and 1.25 ns at 0.6 V: 0.85 - 0.25 * 145/270.
    assert v0 == pytest.approx(0.85 - 0.25 * 145 / 270, abs=1e-6)
    assert line.td_at(curve, v0) == pytest.approx(0.9 * T)
    # The points may come in any order.
    assert line.vctrl_for(curve[::-1], 0.9 * T) == pytest.approx(v0)


def test_preset_out_of_range_and_dead_points():
    curve = [(1.35, 0.82e-9), (1.1, 0.87e-9), (0.85, np.inf), (0.6, np.inf)]
    assert line.vctrl_for(curve, 0.9 * T) is None
    with pytest.raises(loop.wave.MeasureError):
        line.vctrl_for([(1.35, 0.9e-9), (1.1, 0.8e-9)], 0.85e-9)  # delay rising with vctrl: wrong sign


def test_sar_ends_on_the_largest_code_not_past_half():
    # pol 1 widens a 40 % clock by 0.05 % a code: 50 % at code 200, so code 200 is the last not past it.
    def duty_at(pol, code):
        return 40.0 + (0.05 * code if pol else -0.05 * code)
    assert loop.sar(duty_at) == (1, 200)
    # Above 50 % at code 0: pol 0 slims, 60.02 % less 0.05 % a code crosses 50 % at code 200.4.
    assert loop.sar(lambda pol, code: 60.02 - (0.05 * code if pol == 0 else -0.05 * code)) == (0, 200)


def test_sar_counts_a_vanished_pulse_as_past_half():
    # The pulse vanishes above code 100 although its duty there would still be under 50 %.
    def duty_at(pol, code):
        return np.nan if code > 100 else 40.0 + 0.05 * code
    assert loop.sar(duty_at) == (1, 100)


def test_sar_detector_offset_moves_the_code():
    def duty_at(pol, code):
        return 40.0 + 0.05 * code
    # A detector that decides at 50.5 % lets the SAR go 10 codes further.
    assert loop.sar(duty_at, offset_pct=0.5) == (1, 210)


def test_sar_without_a_pulse_at_code_0_fails():
    with pytest.raises(loop.wave.MeasureError):
        loop.sar(lambda pol, code: np.nan)


def sar_on_trials(curve, code0, offset=0.0):
    """The calibration's SAR with its trials read from curve (pol's duty against code)."""
    pol = 0 if code0 > 50 + offset else 1
    reads, read = ({0: code0} if pol == 0 else {}), []

    def duty_at(p, code):
        if p != pol:
            return code0 if code == 0 else np.nan
        return loop.trial_duty(reads, code, lambda c: read.append(c) or curve(c))
    return loop.sar(duty_at, offset), sorted(read), reads


def test_sar_trials_read_until_the_bracket_is_narrow():
    # a bowed curve: the trials read 128, 64, 96, 80 and interpolate the last four bits
    def curve(code):
        return 47.2 + 0.04 * code + 0.00005 * code * code
    (pol, code), read, reads = sar_on_trials(curve, 47.0)
    assert (pol, code) == loop.sar(lambda p, c: curve(c) if p else 47.0)
    assert read == [64, 80, 96, 128]
    # the fixed grid's code from the same reads: its 64..96 span is read
    assert loop.grid_code(reads, pol, 47.0, 0.0) == code


def test_sar_trials_read_code_0_and_a_vanished_pulse():
    # low crossing: the bracket under 16 needs the pol's own code 0
    (pol, code), read, _ = sar_on_trials(lambda c: 49.9 + 0.04 * c, 47.0)
    assert (pol, code, read[0]) == (1, 2, 0)
    # a trial next to a lost pulse is read, not interpolated
    (pol, code), read, _ = sar_on_trials(lambda c: np.nan if c > 90 else 47.0 + 0.02 * c, 47.0)
    assert (pol, code) == (1, 90) and 90 in read


def test_loop_length_follows_the_model():
    # start, half again the model's settling, the lock window, a margin; a floor; fixed without it
    assert loop.loop_length(100) == loop.START_AT + 150 + loop.WINDOW + loop.LOOP_MARGIN
    assert loop.loop_length(10) == loop.LOOP_FLOOR
    assert loop.loop_length(None) == loop.LOOP_CYCLES
    # a late entry into the fine window: the logic's flag sets the length
    assert loop.loop_length(100, 160) == loop.START_AT + math.ceil(loop.ENTRY_MARGIN * 160) + loop.FLAG_CYCLES + loop.LOOP_MARGIN
