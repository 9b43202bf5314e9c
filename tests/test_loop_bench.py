"""benches/loop.py on behavioural stand-ins of the blocks (tests/cases/behavioural/blocks.spice).

The stand-ins have the blocks' ports and the plan's numbers at tt, 800 MHz, so the bench's own
steps have known answers: the band its search must keep, a start 0.1 T (125 ps) short, lock.
A copy with the pump's sign swapped must not lock, nor correct in the ten reference cycles.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "behavioural" / "blocks.spice"
LOOP_CYCLES = 320       # benches/loop.py's length where the model failed


def run_bench(folder, netlist, fin=800, duty=40, whole=True):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n.option seed=1\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_FIN_MHZ=str(fin), SIGNOFF_DUTY_IN=str(duty), SIGNOFF_VDD="1.8")
    command = [sys.executable, str(ROOT / "benches" / "loop.py")] + (["--whole"] if whole else [])
    done = subprocess.run(command, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.split("\n"):
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return done, figures


def loop_ran(done):
    """The loop's figures came; the stand-ins have none of the blocks' inner nodes but the
    detector's filters (the calibration reads them), so the model's block runs fail on them and
    only they: the loop then runs its fixed length and the bench still exits 1."""
    assert "power_mw" in done.stdout, done.stderr
    assert f"loop_cycles = {LOOP_CYCLES}" in done.stdout, done.stdout
    assert done.returncode == 1 and "the model's block runs failed" in done.stderr, done.stderr


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("loop"), BLOCKS)


def test_behavioural_loop_locks(good):
    done, figures = good
    loop_ran(done)
    assert figures["locked"] == 1
    assert figures["spe_ps"] < 10
    assert figures["duty_pct"] == pytest.approx(40, abs=1)
    assert figures["logic_locked"] == 1


def test_behavioural_loop_starts_short(good):
    _, figures = good
    # The stand-in line gives T = 1250 ps at vtest (1.25 V) first in band 2, so band 1 is kept.
    assert figures["band"] == 1
    assert figures["td_start_ps"] == pytest.approx(1125, abs=1)
    # The first measured error is the start: ck8 0.1 T early (the sign is ck8 minus ck0).
    assert figures["start_error_ps"] == pytest.approx(125, abs=15)


def test_swapped_pump_does_not_lock(tmp_path):
    text = BLOCKS.read_text()
    swapped = text.replace("i = 100u*(0.5+0.5*tanh(50*(v(up)-0.9))) - 100u*(0.5+0.5*tanh(50*(v(dn)-0.9)))",
                           "i = 100u*(0.5+0.5*tanh(50*(v(dn)-0.9))) - 100u*(0.5+0.5*tanh(50*(v(up)-0.9)))")
    assert swapped != text
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    done, figures = run_bench(tmp_path, netlist)
    loop_ran(done)
    assert figures["locked"] == 0


def test_logic_flag_gates_lock(tmp_path):
    # qe and ql swapped at the sampler's output: the error settles, the logic never flags lock.
    text = BLOCKS.read_text()
    swapped = text.replace("[q1 q2 q3 q4 q5 q6 q7 q8 qe ql] kb_dac", "[q1 q2 q3 q4 q5 q6 q7 q8 ql qe] kb_dac")
    assert swapped != text
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    done, figures = run_bench(tmp_path, netlist)
    loop_ran(done)
    assert figures["error_held"] == 1
    assert figures["logic_locked"] == 0
    assert figures["locked"] == 0


def test_missing_netlist_fails(tmp_path):
    done, _ = run_bench(tmp_path, tmp_path / "none.spice")
    assert done.returncode != 0


def reference_ran(done):
    """The two-run form on the stand-ins: the model's block runs fail on them, so the bench runs
    its ten reference cycles and then stops short of the fit, exiting 1."""
    assert "ref_right" in done.stdout, done.stdout + done.stderr
    assert done.returncode == 1 and "the line has no fit" in done.stderr, done.stderr
    assert "\nlocked = " not in done.stdout


def test_reference_cycles_count_and_correct(tmp_path):
    done, figures = run_bench(tmp_path, BLOCKS, whole=False)
    reference_ran(done)
    assert figures["ref_count_ok"] == 1 and figures["ref_count_worst_ps"] < 40
    assert figures["ref_pattern_wrong"] == 0 and figures["ref_pattern_reads"] >= 40
    # started 20 ps short: vctrl falls (the stand-in's delay falls with vctrl) and the error shrinks
    assert figures["ref_error_first_ps"] == pytest.approx(-20, abs=10)
    assert figures["ref_vctrl_move_mv"] < 0
    assert figures["ref_correction_ok"] == 1 and figures["ref_right"] == 1
    assert figures["ref_div8_delay_ps"] > 0


def test_reference_cycles_catch_a_swapped_pump(tmp_path):
    text = BLOCKS.read_text()
    swapped = text.replace("i = 100u*(0.5+0.5*tanh(50*(v(up)-0.9))) - 100u*(0.5+0.5*tanh(50*(v(dn)-0.9)))",
                           "i = 100u*(0.5+0.5*tanh(50*(v(dn)-0.9))) - 100u*(0.5+0.5*tanh(50*(v(up)-0.9)))")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(swapped)
    done, figures = run_bench(tmp_path, netlist, whole=False)
    reference_ran(done)
    assert figures["ref_vctrl_move_mv"] > 0
    assert figures["ref_correction_ok"] == 0 and figures["ref_right"] == 0


def test_lock_job_simulates_the_loop_benchs_cells():
    """make lock's configuration names every cell, and each cell's layout, that CI's loop bench simulates."""
    import tomllib
    ci = tomllib.loads((ROOT / "signoff" / "khutap.toml").read_text())
    lock = tomllib.loads((ROOT / "benches" / "lock.toml").read_text())
    loop = next(bench for bench in ci["bench"] if bench["name"] == "loop")
    whole = next(bench for bench in lock["bench"] if bench["name"] == "loop")
    assert whole["cell"] == loop["cell"]
    assert lock["library"]["cells"] == ci["library"]["cells"]
    assert lock["library"].get("layout") == ci["library"].get("layout")
    assert lock.get("cell", []) == ci.get("cell", [])
