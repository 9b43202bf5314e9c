"""The behavioural line and divider of khutap/behave.py in ngspice, against their fitted numbers."""

import subprocess

import numpy as np
import pytest

from khutap import behave, raw, wave
from rawfile import clock

T = 1.25e-9
VDD = 1.8
CURVE = [(0.5, 1600e-12), (0.75, 1300e-12), (1.0, 1100e-12), (1.25, 1000e-12)]


def run(folder, body, stop, saves, step=T / 500):
    # T/500: the fit's own error; at the loop's T/50 the bench checks it in place
    deck = folder / "t.sp"
    deck.write_text("\n".join(["* behave test", *body, ".options klu", ".control", "set filetype=binary",
                               f"tran {step:.4e} {stop:.4e}", f"write t.raw {saves}", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and (folder / "t.raw").is_file(), done.stdout[-2000:]
    return raw.last(folder / "t.raw")


def line_delay(folder, volts, drift=0.0, name="l"):
    (folder / name).mkdir()
    body = [behave.line_cell(CURVE, 2.5e-9, VDD, drift),
            f"vck ck 0 pulse(0 {VDD} 0 50p 50p {T / 2 - 50e-12:.4e} {T:.4e})",
            "x1 ck c0 c1 c2 c3 c4 c5 c6 c7 c8 vc 0 0 0 vdd 0 vcdl_fit", f"vdd vdd 0 {VDD}", f"vvc vc 0 {volts}"]
    body += [f"cl{k} c{k} 0 20f" for k in range(9)]
    plot = run(folder / name, body, 12 * T, " ".join(f"v(c{k})" for k in range(9)))
    rises = [wave.edges(plot.time, plot[f"v(c{k})"], VDD / 2) for k in range(9)]
    falls = [wave.edges(plot.time, plot[f"v(c{k})"], VDD / 2, rising=False) for k in range(9)]
    td = sum(wave.stage_delays(rises, 9 * T, 10.1 * T))
    duties = [wave.duty(rises[k], falls[k], 8 * T, 11.5 * T) for k in (0, 8)]
    return td, duties


@pytest.mark.parametrize("volts, index", [(0.75, 1), (1.25, 3)])
def test_line_delay_at_measured_points(tmp_path, volts, index):
    td, _ = line_delay(tmp_path, volts)
    assert td == pytest.approx(CURVE[index][1], abs=1e-12)


def test_line_between_points_and_drift(tmp_path):
    td, duties = line_delay(tmp_path, 0.875, drift=-5e-12)
    assert td == pytest.approx(1200e-12, abs=2e-12)
    # falls 5 ps early a stage: ck8's pulse 40 ps narrower than ck0's
    assert (duties[0] - duties[1]) / 100 * T == pytest.approx(40e-12, abs=6e-12)


def test_line_table_refuses_garbled_curves():
    with pytest.raises(wave.MeasureError):
        behave.line_cell([(0.5, 1e-9), (0.75, 1.2e-9)], 2.5e-9, VDD)      # rises with vctrl
    with pytest.raises(wave.MeasureError):
        behave.line_cell([(0.5, 1e-9), (0.75, np.inf)], 2.5e-9, VDD)
    with pytest.raises(wave.MeasureError):
        behave.line_cell(CURVE, float("nan"), VDD)


def test_divider_divides_by_eight_with_its_delay(tmp_path):
    body = [behave.divider_cell(350e-12, VDD),
            f"vck ck 0 pulse(0 {VDD} 0 50p 50p {T / 2 - 50e-12:.4e} {T:.4e})",
            f"vrst rst 0 pwl(0 0 {2 * T:.4e} 0 {2 * T + 100e-12:.4e} {VDD})",
            "x1 ck rst out vdd 0 div8_fit", f"vdd vdd 0 {VDD}", "cl out 0 10f"]
    plot = run(tmp_path, body, 40 * T, "v(ck) v(out)", step=T / 50)
    delay, ratio = behave.divider_delay(plot["v(ck)"], plot["v(out)"], VDD, plot.time)
    assert ratio == pytest.approx(8, abs=0.01)
    # the bridge's 50 ps ramp to its middle, and up to a time step of the adc_bridge's sampling
    assert 350e-12 + 25e-12 - 2e-12 <= delay <= 350e-12 + 25e-12 + T / 50


def test_divider_delay_known_and_garbled():
    time = np.arange(0, 40 * T, 1e-12)
    ck = clock(time, T, 0.5)
    out = clock(time, 8 * T, 0.5, delay=T / 2 + 300e-12)   # out edges 300 ps after every fourth fall
    delay, ratio = behave.divider_delay(ck, out, VDD, time)
    assert delay == pytest.approx(300e-12, abs=1e-12) and ratio == pytest.approx(8, abs=0.01)
    _, ratio = behave.divider_delay(ck, clock(time, 4 * T, 0.5, delay=T / 2 + 300e-12), VDD, time)
    assert ratio == pytest.approx(4, abs=0.01)
    with pytest.raises(wave.MeasureError):
        behave.divider_delay(ck, np.zeros_like(time), VDD, time)


def test_fit_errors_sign_and_garbled():
    errors = behave.fit_errors([1000e-12, 1100e-12], [1003e-12, 1096e-12])
    assert errors == pytest.approx([3e-12, -4e-12], abs=1e-15)
    with pytest.raises(wave.MeasureError):
        behave.fit_errors([1e-9], [1e-9, 2e-9])
    with pytest.raises(wave.MeasureError):
        behave.fit_errors([1e-9, 2e-9], [1e-9, np.inf])


def test_swap_names_the_cell_and_refuses_a_missing_instance():
    top = ".subckt t a b vdd_xv vss\nxv a b vdd_xv vss vcdl\nxd a b vdd_xd vss div8\n.ends t"
    swapped = behave.swap(top, {"xv": "vcdl_fit"})
    assert "xv a b vdd_xv vss vcdl_fit" in swapped and "xd a b vdd_xd vss div8" in swapped
    with pytest.raises(wave.MeasureError):
        behave.swap(top, {"xq": "vcdl_fit"})
