"""khutap/raw.py reads ngspice raw files, and refuses missing, cut or garbled ones."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from khutap import raw, wave
from rawfile import clock, write

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 10e-9, 1e-12)


@pytest.mark.parametrize("binary", [True, False])
def test_reads_what_was_written(tmp_path, binary):
    volts = clock(TIME, 1.25e-9, 0.4)
    path = write(tmp_path / "a.raw", ["time", "v(ck)"], [TIME, volts], binary=binary)
    plot = raw.last(path)
    assert plot.names == ["time", "v(ck)"]
    assert plot.time == pytest.approx(TIME)
    rises, falls = wave.edges(plot.time, plot["V(CK)"], 0.9), wave.edges(plot.time, plot["v(ck)"], 0.9, False)
    assert wave.duty(rises, falls) == pytest.approx(40, abs=0.01)


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    path = write(tmp_path / "a.raw", ["time", "v(ck)"], [TIME, clock(TIME, 1.25e-9, 0.5)], binary=binary)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header(tmp_path):
    path = write(tmp_path / "a.raw", ["time", "v(ck)"], [TIME, TIME])
    path.write_bytes(path.read_bytes().replace(b"No. Points: ", b"No. Points: x", 1))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_unknown_vector(tmp_path):
    plot = raw.last(write(tmp_path / "a.raw", ["time", "v(ck)"], [TIME, TIME]))
    with pytest.raises(KeyError):
        plot["v(nothing)"]


def test_hand_written_case():
    # tests/cases/three_points.raw: an ASCII raw file of three points, written by hand.
    plot = raw.last(CASES / "three_points.raw")
    assert plot["v(a)"] == pytest.approx([0.0, 0.9, 1.8])
    assert plot.time == pytest.approx([0.0, 1e-12, 2e-12])


def test_reads_ngspice_output(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 a 0 pulse(0 1 0 1p 1p 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 10p 20n\n.control\nset filetype=binary\nrun\nwrite rc.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    plot = raw.last(tmp_path / "rc.raw")
    # The RC reaches half its step after ln 2 * 1 ns.
    half = wave.edges(plot.time, plot["v(b)"], 0.5)[0]
    assert half == pytest.approx(np.log(2) * 1e-9, rel=0.01)
