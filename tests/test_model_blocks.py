import math

import numpy as np
import pytest

from benches import model_blocks
from khutap import wave

F = np.logspace(5, 10, 51)


def vbp(tau, gain=-0.38, feed=0.0):
    """vbp over vctrl: one pole, and Cgd's feedthrough at the top."""
    s = 2j * np.pi * F
    return gain / (1 + s * tau) + feed * s * tau / (1 + s * tau)


@pytest.mark.parametrize("tau", [2e-9, 6e-9, 20e-9])
def test_bias_pole_of_one_pole(tau):
    assert model_blocks.bias_pole(F, vbp(tau)) == pytest.approx(tau, rel=0.02)


def test_bias_pole_under_feedthrough():
    assert model_blocks.bias_pole(F, vbp(6e-9, feed=0.012)) == pytest.approx(6e-9, rel=0.05)


def test_bias_pole_reads_hz_not_rad():
    # 1 / (2 pi f_3dB): f_3dB 26.5 MHz is 6 ns, not 37.7 ns
    tau = model_blocks.bias_pole(F, vbp(6e-9))
    assert abs(1 / (2 * math.pi * tau) - 26.5e6) < 1e6


def test_bias_pole_fails_on_garbled_runs():
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, np.full(F.shape, np.nan + 0j))
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, vbp(1e-12))          # no drop within the span
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, vbp(1e-4))           # not flat at its low end
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F[:3], vbp(6e-9)[:3])
    with pytest.raises(wave.MeasureError):
        model_blocks.bias_pole(F, np.zeros(F.shape, complex))
