#!/usr/bin/env python3
"""Bench loop: the closed khutap loop with the logic in d_cosim, at one corner, in the specification's
two runs (a settling run with the line and divider behavioural, fitted here, and ten reference
cycles of the whole transistor deck started near lock); --whole runs the whole transistor loop
instead (make lock). --until model is the model bench; --until calibrate stops after the trim."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from khutap import behave, deck, line, raw, reference, wave  # noqa: E402
from khutap.deck import header_lines, instance  # noqa: E402

CURVE_STEPS = [0.1, -0.15, -0.4, -0.65]  # vctrl points of the kept band, from vtest
START_SHORT = 0.10      # the line starts this share of T short of lock
LOOP_CYCLES = 320       # strobes of the held decks; the loop run's length where the model failed
START_AT = 24           # cycle the logic raises start in the loop run (rst_n at 8, start 16 later)
LOOP_FLOOR = 160        # shortest loop run, input cycles
LOOP_MARGIN = 8
FLAG_CYCLES = 16 * 8 + 24 + 16  # 16 good reads a clk_ctl apart, their latency (150 in all at ff_cold), held 16
ENTRY_MARGIN = 1.5      # model 77 cycles into the window, transistors 90 (ff_cold, L2); ss_hot flagged late (L3)
WINDOW = 64             # lock is judged on the last WINDOW cycles
TAPS = [f"ck{k}" for k in range(9)]


def line_cycles(fin):
    """Cycles a line point runs from its operating point, its delay read in the one before last:
    past 6 ns (within 0.3 % of its value at 9 ns, tt, band 0 at 0.35 V), the third at the earliest."""
    return max(3, math.ceil(6e-9 * fin)) + 2


HELD_OP = []            # the held decks' op options, probed on the first


def op_lines(folder, name, lines, setup):
    """Source stepping first in the held decks of the whole top where gmin stepping fails on
    the first one's operating point (ff_cold: every point, 29 s of a 33 s op;
    doc/notes/model-block-minutes.md). One probe a bench: the decks share the top and corner.
    Each point keeps its reset: ff_cold's pol 1 code 96 found no operating point from the last
    code's state (doc/notes/loop-bench-minutes.md)."""
    if HELD_OP:
        return HELD_OP[0], 0.0
    options, minutes = deck.op_options(folder, name, lines, setup)
    HELD_OP.append(options)
    return options, minutes


def parameters(values):
    """A point's parameters, for the operating point's probe."""
    return [f"alterparam {key} = {value}" for key, value in values.items()] + ["reset"]


def line_runs(folder, name, fin, duty, points, pump, cells=None, defs="", left_out=(), cycles=None):
    """One transient a point, each from its own operating point, so the line's bias has settled
    (the bias takes ~10 ns to follow a vctrl step, eight cycles at 800 MHz). A point is
    (band, vctrl); vctrl None means the pump's preset holds vctrl at vtest (psel = 0) instead of
    a source. cells, defs, left_out: the top as the settling run's (top_with), and a point's
    cycles. Returns the line delay at each point (inf where the clock did not get through), the
    ladder's vtest and minutes."""
    period = 1 / fin
    cycles = cycles or line_cycles(fin)
    text, instances = top_with(cells, defs, tuple(left_out) + (() if pump else ("xcp",)))
    top = folder / f"top_{name}.spice"
    top.write_text(text)
    ports = deck.ports_of_top()
    lines = [f"* khutap bench loop: the line in its loop, {name}", *header_lines(top)]
    lines += instance(ports, instances)
    lines += deck.clock("ck", "ckin", fin, duty)
    held = {"preset": [(0, 1)]} if pump else {}
    lines += deck.controls(period, 0, held, bands="param", cycles=LOOP_CYCLES)
    lines += [".param vc=1.25 b0=0 b1=0 b2=0"]
    if not pump:
        lines += ["vvc vctrl 0 {vc}"]
    saves = " ".join(f"v(xk.{tap})" for tap in TAPS)
    sets = [{**deck.band_params(band), **({} if volts is None else {"vc": f"{volts:.4f}"})} for band, volts in points]
    lines += [".options klu"]
    options, minutes = op_lines(folder, name, lines, parameters(sets[0])) if cells is None else ([], 0.0)
    lines += options + [".control", "set num_threads=1", "set filetype=binary"]
    lines += deck.points(sets, f"tran {period / 50:.4e} {cycles * period:.6e}", name, f"{saves} v(xk.vtest) v(vctrl)")
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes += deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
    delays, vtest = [], None
    vdd = float(deck.env("SIGNOFF_VDD"))
    for index in range(len(points)):
        plot = raw.last(folder / f"{name}{index}.raw")
        taps = [wave.edges(plot.time, plot[f"v(xk.{tap})"], vdd / 2) for tap in TAPS]
        start = (cycles - 2) * period
        try:
            delays.append(sum(wave.stage_delays(taps, start, start + period * 1.1)))
        except wave.MeasureError:
            # The clock's pulse did not get through the line at this point (too slow a band
            # for this rate and duty): it counts as longer than any delay measured.
            delays.append(np.inf)
        vtest = float(np.mean(plot["v(xk.vtest)"]))
    return delays, vtest, minutes


def measure_line(folder, fin, duty):
    """The band search at vtest (held by the pump's preset), then the kept band's delay curve.
    Returns (band, [(vctrl, Td), ...], vtest, minutes)."""
    period = 1 / fin
    search, vtest, first = line_runs(folder, "search", fin, duty, [(band, None) for band in range(4)], pump=True)
    for band, td in enumerate(search):
        print(f"line band {band} at vtest: {td * 1e12:.0f} ps")
    band = pick_band(search, period)
    volts = [min(max(vtest + step, 0.35), 1.5) for step in CURVE_STEPS]
    curve, _, second = line_runs(folder, "curve", fin, duty, [(band, v) for v in volts], pump=False)
    print(f"line band {band}: " + ", ".join(f"{v:.3f} V {td * 1e12:.0f} ps" for v, td in zip(volts, curve)))
    return band, list(zip(volts, curve)), vtest, first + second


def pick_band(at_vtest, period):
    """The architecture's band search: upward, stop at the first band whose line is not shorter
    than T at vtest, keep the one before it (band 0 if band 0 is already long)."""
    for band, td in enumerate(at_vtest):
        if td >= period:
            return max(band - 1, 0)
    return 3


CAL_GRID = [0, 16, 32, 64, 96, 128, 160, 192, 224, 255]  # the earlier fixed grid, printed for comparison
CAL_SPAN = 16           # codes: a trial between two read codes this close is interpolated, not read
CAL_CYCLES = 12         # cycles a code from its operating point; duty read on the last four


def held_duty(folder, name, fin, duty, band, vhold, pins, codes):
    """Output duty (ckout) with the pump out and vctrl held at vhold, at each trim code: one
    transient a code, each from its own operating point (the corrector's follower supplies
    take longer than a few cycles to follow a code step), read on the last four of
    CAL_CYCLES cycles; NaN where the pulse did not get through. pins: the other pins' levels."""
    period = 1 / fin
    text, instances = deck.metered_top(drop=("xcp", "xdiv8", "xdutydet"))
    top = folder / f"top_{name}.spice"
    top.write_text(text)
    lines = [f"* khutap bench loop: output duty, line held, {name}", *header_lines(top)]
    lines += instance(deck.ports_of_top(), instances)
    lines += deck.clock("ck", "ckin", fin, duty)
    lines += deck.controls(period, band, pins, trim="param", cycles=LOOP_CYCLES)
    lines += [f"vvc vctrl 0 {vhold:.5f}", ".param " + " ".join(f"c{k}=0" for k in range(8)), ".options klu"]
    sets = [{f"c{k}": (code >> k) & 1 for k in range(8)} for code in codes]
    options, minutes = op_lines(folder, name, lines, parameters(sets[0]))
    lines += options + [".control", "set num_threads=1", "set filetype=binary", deck.OPTRAN]
    lines += deck.points(sets, f"tran {period / 50:.4e} {CAL_CYCLES * period:.6e}", name, "v(ckout)")
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes += deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
    duties = []
    for index in range(len(codes)):
        plot = raw.last(folder / f"{name}{index}.raw")
        rises = wave.edges(plot.time, plot["v(ckout)"], vdd / 2)
        falls = wave.edges(plot.time, plot["v(ckout)"], vdd / 2, rising=False)
        end = CAL_CYCLES * period
        try:
            duties.append(wave.duty(rises, falls, end - 4.2 * period, end))
        except wave.MeasureError:
            duties.append(np.nan)
    return duties, minutes


def phase_pins(code):
    return {f"s{k}": [(0, (code >> k) & 1)] for k in range(6)}


def sar(duty_at, offset_pct=0.0):
    """The logic's SAR on {pol, t7..t0}: pol from the decision at code 0, then eight bits from
    the top; a bit stays while the duty is still on the starting side of 50 % (a vanished
    pulse counts as past it). duty_at(pol, code) gives the output duty, NaN where no pulse.
    Returns (pol, code)."""
    def above(pol, code):
        value = duty_at(pol, code)
        return None if not np.isfinite(value) else value > 50 + offset_pct
    first = above(0, 0)
    if first is None:
        raise wave.MeasureError("no output pulse at trim code 0")
    pol = 0 if first else 1
    start_side = first
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        if above(pol, trial) == start_side:
            code = trial
    return pol, code


def bracket(reads, code):
    """The read codes either side of code (either None)."""
    below = [c for c in reads if c <= code]
    above = [c for c in reads if c >= code]
    return (max(below) if below else None), (min(above) if above else None)


def trial_duty(reads, code, read, span=CAL_SPAN):
    """The duty at a SAR trial: read where no two read codes within span bracket it with a
    pulse at both, else interpolated between them. reads: code -> duty, filled by read."""
    if code not in reads:
        low, high = bracket(reads, code)
        if low is None and code <= span:
            reads[0] = read(0)
            low = 0
        if (low is None or high is None or high - low > span
                or not (np.isfinite(reads[low]) and np.isfinite(reads[high]))):
            reads[code] = read(code)
        else:
            return float(np.interp(code, [low, high], [reads[low], reads[high]]))
    return reads[code]


def grid_code(reads, pol, code0, offset):
    """The earlier calibration's code: the SAR on the fixed grid, interpolated, from the grid
    codes read here; None where one it needs was not read."""
    known = [(c, reads[c]) for c in CAL_GRID if c in reads and np.isfinite(reads[c])]
    if not known:
        return None
    last = max(c for c, _ in known)

    def duty_at(p, code):
        if p != pol:
            return code0 if code == 0 else np.nan
        if code > last:
            if any(c not in reads for c in CAL_GRID if c > last):
                raise KeyError(code)
            return np.nan
        low, high = bracket([c for c, _ in known], code)
        if low is None or any(c not in reads for c in CAL_GRID if low < c < high):
            raise KeyError(code)
        return float(np.interp(code, [c for c, _ in known], [d for _, d in known]))
    try:
        return sar(duty_at, offset)[1]
    except KeyError:
        return None


def calibrate(folder, fin, duty, band, vlock):
    """The trim code for this corner: output duty against code on its transistors, the
    detector's trip (rx, obuf, dutydet), and the logic's SAR on that curve against that trip.
    Each trial is one held deck from its own operating point, read where the codes read so far
    leave more than CAL_SPAN codes open around it, else interpolated between its two
    neighbours (ten fixed codes before: doc/notes/loop-calibration-sar.md). Returns (pol, code,
    minutes)."""
    import model_blocks
    started = time.monotonic()

    def held(name, pol, code):
        return held_duty(folder, name, fin, duty, band, vlock, {"pol": [(0, pol)]}, [code])[0][0]

    (folder / "det").mkdir(exist_ok=True)
    offset = model_blocks.detector(folder / "det", fin)[0]["det_offset"]
    code0 = held("cal_code0", 0, 0)
    print(f"calibration: duty at code 0: {code0:.2f} %; the detector trips at {50 + offset:.2f} %", flush=True)
    print(f"det_offset_pct = {offset:.3f}")
    pol = 0 if code0 > 50 + offset else 1
    reads = {0: code0} if pol == 0 else {}

    def read(code):
        value = held(f"cal_pol{pol}_{code}", pol, code)
        print(f"calibration pol {pol}: {code}: {value:.2f} %", flush=True)
        return value

    def duty_at(p, code):
        if p != pol:
            return code0 if code == 0 else np.nan
        return trial_duty(reads, code, read)
    chosen, code = sar(duty_at, offset)
    if chosen != pol:
        raise wave.MeasureError(f"the SAR chose pol {chosen}, the calibration read pol {pol}")
    print(f"calibration pol {pol}, {len(reads)} codes read: " + ", ".join(f"{c}: {reads[c]:.2f} %" for c in sorted(reads)))
    grid = grid_code(reads, pol, code0, offset)
    print(f"note: the fixed grid's code from these reads: {'not all its codes read' if grid is None else grid}")
    return pol, code, (time.monotonic() - started) / 60


LOGIC_IN = ["clk_ctl", "rst_n", *[f"q{k}" for k in range(1, 9)], "qe", "ql", "ddec", "vdec"]
LOGIC_OUT = ["pol", *[f"t{k}" for k in range(7, -1, -1)], "bt2", "bt1", "bt0", *[f"s{k}" for k in range(5, -1, -1)],
             "preset", "psel", "start", "wsel", "strobe", "locked", "trim_fail", "no_band", "st2", "st1", "st0"]
STATUS = ("locked", "trim_fail", "no_band", "st2", "st1", "st0")
COSIM_SP = 8            # the logic's strobe period in the loop run, clk_ctl cycles
RESET_CYCLES = 8        # rst_n rises here; start follows on the first clk_ctl edge


def compile_logic(folder, band, pol, code):
    """The logic's RTL for d_cosim, strapped to start in acquisition from the preset codes."""
    rtl = sorted((deck.ROOT / "rtl").glob("*.sv"))
    package = deck.ROOT / "rtl" / "khutap_pkg.sv"
    sources = [package] + [one for one in rtl if one != package] + [deck.ROOT / "tb" / "cosim" / "khutap_cosim.sv"]
    target = folder / "khutap_cosim"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "khutap_cosim", "-Pkhutap_cosim.STRAP=1",
               f"-Pkhutap_cosim.STRAP_BAND={band}", f"-Pkhutap_cosim.STRAP_TRIM={pol * 256 + code}",
               f"-Pkhutap_cosim.SP={COSIM_SP}", "-o", str(target), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not target.is_file():
        raise deck.SimError(f"iverilog failed on the logic: {done.stderr.strip()[:400]}")


def built_logic(folder):
    """d_cosim hangs on a missing or unbuilt vvp file: check it before ngspice starts."""
    target = folder / "khutap_cosim"
    if not target.is_file() or not target.read_bytes()[:64].startswith(b"#!") or b"vvp" not in target.read_bytes()[:64]:
        raise deck.SimError(f"{target} is not a vvp file: the logic is not built")


def logic_lines(held=()):
    """The logic in d_cosim: every input through an adc_bridge at vdd/2, every pin it drives
    through a dac_bridge and the bench's 1 kohm; the pins in held are left to the deck."""
    inputs = [f"d_{name}" for name in LOGIC_IN]
    outputs = [f"d_{name}" for name in LOGIC_OUT]
    analog = [f"lg_{name}" if name in STATUS or name in held else f"{name}_drv" for name in LOGIC_OUT]
    lines = [".model to_d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
             ".model to_a dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
             '.model ctl d_cosim simulation="ivlng" sim_args=["khutap_cosim"] delay=10p',
             f"aadc [{' '.join(LOGIC_IN)}] [{' '.join(inputs)}] to_d",
             f"actl [{' '.join(inputs)}] [{' '.join(outputs)}] ctl",
             f"adac [{' '.join(outputs)}] [{' '.join(analog)}] to_a"]
    lines += [f"rc_{name} {name}_drv {name} {deck.CONTROL_R}" for name in LOGIC_OUT if name not in STATUS and name not in held]
    return lines


def top_with(cells=None, defs="", left_out=()):
    """The metered top with instances given other cells (cells: instance -> cell, defined in
    defs), and the instances in left_out taken out, each of their nets held by 1 Mohm."""
    text, instances = deck.metered_top()
    tied = []
    for line_ in text.split("\n"):
        words = line_.split()
        if words and words[0].lower() in left_out:
            tied += [net for net in words[1:-3] if net not in tied]
    text, instances = deck.metered_top(drop=tuple(left_out))
    if cells:
        text = behave.swap(text, cells)
    if tied:
        ties = [f"rtie_{net} {net} vss 1meg" for net in tied]
        text = text.replace("\n.ends khutap_metered", "\n" + "\n".join(ties) + "\n.ends khutap_metered")
    return text + defs, instances


def loop_deck(folder, name, fin, duty, band, v0, pol, code, cycles, reset=RESET_CYCLES, cells=None, defs="",
              left_out=(), saves=(), hold_codes=False, optran=False):
    """The loop deck with the logic's RTL in d_cosim, from the preset codes and vctrl at v0:
    the whole transistor deck, or with instances swapped or left out (top_with). hold_codes:
    the trim pins held at the strap's code by the deck from t = 0, so the corrector's followers
    start settled at the trimmed code (the logic drives its strap only after reset). optran:
    the held decks' transient operating point (deck.OPTRAN) in place of ngspice's own."""
    period = 1 / fin
    text, instances = top_with(cells, defs, left_out)
    top = folder / f"top_{name}.spice"
    top.write_text(text)
    ports = deck.ports_of_top()
    compile_logic(folder, band, pol, code)
    lines = [f"* khutap bench loop: {name}, the loop and the logic", *header_lines(top)]
    lines += instance(ports, instances)
    lines += deck.clock("ck", "ckin", fin, duty)
    lines += deck.control("rst_n", [(0, 0), (reset * period, 1)])
    codes = {"pol": pol, **{f"t{k}": (code >> k) & 1 for k in range(8)}} if hold_codes else {}
    lines += logic_lines(held=tuple(codes))
    for pin, level in codes.items():
        lines += deck.control(pin, [(0, level)])
    lines += [f".ic v(vctrl)={v0:.5f}"]
    kept = [f"v(xk.{tap})" for tap in TAPS] + ["v(vctrl)", "v(ckout)", "v(start)", "v(strobe)", "v(lg_locked)",
                                                "v(clk_ctl)", "v(xk.ckrx)", "v(xk.ckd)"]
    kept += [one for one in saves if one not in kept] + [f"i(vam_{one})" for one in instances]
    # the held decks' op options; never noopalter: the logic's strapped band then never
    # reaches its dac bridges (doc/notes/loop-held-decks-op.md)
    lines += [".options klu", *(HELD_OP[0] if HELD_OP else []),
              f".tran {period / 50:.4e} {cycles * period:.6e}", ".control", "set filetype=binary",
              *([deck.OPTRAN] if optran else []), "run",
              "rusage all", f"write {name}.raw {' '.join(kept)}", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    built_logic(folder)
    minutes = deck.run(path, folder / f"{name}.log", folder / f"{name}.raw", shim_step=period / 50)
    return raw.last(folder / f"{name}.raw"), instances, minutes


def run_loop(folder, fin, duty, vdd, band, v0, pol=0, code=0, cycles=LOOP_CYCLES):
    """The whole transistor deck with the logic's RTL in d_cosim, from the preset codes."""
    return loop_deck(folder, "loop", fin, duty, band, v0, pol, code, cycles)


def loop_length(n_model, n_in=None):
    """Input cycles of the loop run: start, then the model's settling half again and the lock
    window, or its entry into tapsamp's fine window and the logic's flag, whichever ends later."""
    if n_model is None:
        return LOOP_CYCLES
    after = 1.5 * n_model + WINDOW
    if n_in is not None:
        after = max(after, ENTRY_MARGIN * n_in + FLAG_CYCLES)
    return max(LOOP_FLOOR, math.ceil(START_AT + after + LOOP_MARGIN))


ARM_STEP = 10e-12       # gap step of the pfd's arm search
ARM_FB = 1e-9           # the first fb edge after start


def arm_delay(folder, fin):
    """The pfd's first comparison after start: ref and fb clocks at 50 %, each through a kit
    inverter as the taps drive them, fb from ARM_FB and ref a gap later; one transient a gap,
    0..T/2. Returns (t_arm, minutes): the shortest gap whose ref edge ends the first dn pulse
    (0 where every gap does)."""
    period = 1 / fin
    folder.mkdir(parents=True, exist_ok=True)
    gaps = ARM_STEP * np.arange(int(0.5 * period / ARM_STEP) + 1)
    width = 0.5 * period - deck.EDGE
    lines = ["* khutap bench loop: the pfd's first comparison after start",
             f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"', "vdd vdd 0 {vdd}"]
    # each source falls into an inverter: ref and fb rise at its delay
    for name in ("r", "f"):
        lines += [f"v{name}s {name}s 0 pulse({{vdd}} 0 {ARM_FB:.6e} {deck.EDGE:.3e} {deck.EDGE:.3e} {width:.6e} {period:.6e})",
                  f"r{name}s {name}s {name}1 50",
                  f"xp{name} {name}in {name}1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xn{name} {name}in {name}1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"cw{name} {name}in 0 8f"]
    lines += deck.control("start", [(0, 0), (0.3e-9, 1)])
    lines += ["xpfd rin fin start up upb dn dnb vdd 0 pfd", ".options method=trap", ".control", "set num_threads=1",
              "set filetype=binary"]
    for index, gap in enumerate(gaps):
        ref = [float(deck.env("SIGNOFF_VDD")), 0, ARM_FB + gap, deck.EDGE, deck.EDGE, width, period]
        # past the first dn pulse's end on the second fb edge, paired or missed
        stop = ARM_FB + gap + 1.5 * period + 0.3e-9
        lines += [deck.alter_pulse("vrs", ref),
                  f"tran 5p {stop:.6e}", f"write arm{index}.raw v(up) v(dn)"]
    lines += [".endc", ".end"]
    path = folder / "arm.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "arm.log", folder / "arm0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
    counted = []
    for index, gap in enumerate(gaps):
        plot = raw.last(folder / f"arm{index}.raw")
        rises = wave.edges(plot.time, plot["v(dn)"], vdd / 2)
        if not len(rises):
            raise wave.MeasureError(f"arm: no dn pulse after start (gap {gap * 1e12:.0f} ps)")
        ups = wave.edges(plot.time, plot["v(up)"], vdd / 2)
        if len(ups) and ups[0] < rises[0] - 0.25 * period:
            raise wave.MeasureError(f"arm: the pfd counts ref first after start (gap {gap * 1e12:.0f} ps)")
        # paired: dn ends on the next ref edge; missed: it runs a whole period more
        ends = wave.edges(plot.time, plot["v(dn)"], vdd / 2, rising=False)
        ends = ends[ends > rises[0]]
        counted.append(bool(len(ends)) and bool(ends[0] - rises[0] < gap + 0.5 * period))
    if not counted[-1]:
        raise wave.MeasureError(f"arm: the pfd misses a ref edge {gaps[-1] * 1e12:.0f} ps after the first fb edge")
    missed = [gap for gap, ok in zip(gaps, counted) if not ok]
    return (float(max(missed)) + ARM_STEP if missed else 0.0), minutes


def model_step(folder, fin, duty, band, curve, vtest, v0, vlock):
    """The model on the loop's step, from this corner's block runs and the line curve above.
    Returns (params, its settling and its entry into the fine window over a long run, minutes)."""
    import model
    import model_blocks
    params, minutes = model_blocks.measure_for_loop(folder / "model", fin, duty, band, curve, vtest, v0, vlock)
    params.t_arm, more = arm_delay(folder / "model", fin)
    minutes += more
    print(f"pfd: the first ref edge after start is counted {params.t_arm * 1e12:.0f} ps after the first fb edge")
    print(f"t_arm_ps = {params.t_arm * 1e12:.0f}")
    (folder / "model" / "params.json").write_text(json.dumps(params.as_dict(), indent=1))
    errors, _ = model.loop.step_response(params, fin, duty, band)
    return params, model.loop.settle_cycles(errors), model.loop.inside_from(errors, params.window, params.window_late), minutes


REF_CYCLES = 10         # reference cycles of the whole deck after start
REF_ERROR = 20e-12      # the reference run starts ck8 this early
REF_PLACE_TOL = 12e-12  # the start is placed again past this from REF_ERROR
REF_RESET = 1           # rst_n rises here in the reference run; start two clk_ctl cycles later
REF_START = REF_RESET + 20   # start came 19.2 cycles after reset on the stand-ins
FIT = {"xvcdl": "vcdl_fit", "xdiv8": "div8_fit", "xdcc": "dcc_fit"}
SETTLE_LEFT_OUT = ("xinterp", "xobuf")   # doc/notes/loop-block-cost.md
FIT_CYCLES = 4          # a fitted line point: no bias to settle from its operating point
FIT_BELOW = 0.2         # V: the fit's lowest point under the lock point
LOAD_HZ = 1e7
QS = [f"q{k}" for k in range(1, 9)]


def say(figures, name, value, form="{:.2f}", prefix=""):
    """Print a figure as the bench's line (its name after prefix) and keep it."""
    figures[name] = value
    print(f"{prefix}{name} = {form.format(value)}", flush=True)


def settled(plot, folder, name, period, vdd, prefix=""):
    """The lock figures of a loop run: the error over its last WINDOW cycles, the logic's flag,
    the settling, vctrl. Returns (figures, errors, (begin, end)); figures lacks what could not
    be read (its note printed). Names print after prefix."""
    figures = {}
    ck0 = wave.edges(plot.time, plot["v(xk.ck0)"], vdd / 2)
    ck8 = wave.edges(plot.time, plot["v(xk.ck8)"], vdd / 2)
    released = wave.edges(plot.time, plot["v(start)"], vdd / 2)
    if not len(released):
        raise wave.MeasureError(f"{name}: the logic never raised start")
    say(figures, "start_cycle", released[0] / period, "{:.1f}", prefix=prefix)
    started = released[0] + period
    at, errors = wave.phase_errors(ck0[ck0 > started], ck8[ck8 > started])
    np.savetxt(folder / ("phase_error.csv" if name == "loop" else f"phase_error_{name}.csv"),
               np.column_stack([at, errors]), header="time_s error_s", fmt="%.6e")
    if len(errors) < WINDOW:
        print(f"note: {name}: only {len(errors)} cycles of phase error; the line or the pfd stopped")
        say(figures, "locked", 0, "{:d}", prefix)
        return figures, errors, None
    held, spe, moved = wave.lock(errors, WINDOW)
    begin, end = at[-WINDOW], at[-1]
    flag = plot["v(lg_locked)"]
    raised = wave.edges(plot.time, flag, vdd / 2)
    tail = plot.time >= end - 16 * period
    flag_held = bool(np.all(flag[tail] > vdd / 2))  # up at the end of the run
    say(figures, "error_held", int(held), "{:d}", prefix=prefix)
    say(figures, "logic_locked", int(flag_held), "{:d}", prefix=prefix)
    if len(raised):
        say(figures, "lock_flag_cycle", raised[0] / period, "{:.1f}", prefix=prefix)
    say(figures, "locked", int(held and flag_held), "{:d}", prefix=prefix)
    say(figures, "spe_ps", spe * 1e12, prefix=prefix)
    say(figures, "drift_ps", abs(moved) * 1e12, prefix=prefix)
    say(figures, "start_error_ps", abs(errors[0]) * 1e12, "{:.1f}", prefix=prefix)
    try:
        say(figures, "n_tr", wave.settle_cycles(errors, float(np.mean(errors[-WINDOW:]))), "{:d}", prefix=prefix)
    except wave.MeasureError as error:
        print(f"note: {name}: {error}")
    inside = (plot.time >= begin) & (plot.time <= end)
    say(figures, "vctrl_v", float(np.mean(plot["v(vctrl)"][inside])), "{:.4f}", prefix=prefix)
    return figures, errors, (begin, end)


def powers(plot, instances, begin, end, vdd, prefix=""):
    """Mean supply power of each block's ammeter over [begin, end], mW; and their sum."""
    inside = (plot.time >= begin) & (plot.time <= end)
    figures, total = {}, 0.0
    for one in instances:
        current = np.trapezoid(plot[f"i(vam_{one})"][inside], plot.time[inside]) / (plot.time[inside][-1] - plot.time[inside][0])
        total += current * vdd
        say(figures, f"{prefix}power_{one[1:]}_mw", current * vdd * 1e3, "{:.4f}")
    say(figures, f"{prefix}power_mw", total * 1e3, "{:.4f}")
    return figures


def output_duty(plot, begin, end, vdd):
    rises = wave.edges(plot.time, plot["v(ckout)"], vdd / 2)
    falls = wave.edges(plot.time, plot["v(ckout)"], vdd / 2, rising=False)
    return wave.duty(rises, falls, begin, end)


def reference_run(folder, fin, duty, vdd, band, curve, pol, code):
    """Ten cycles of the whole transistor deck, the logic in d_cosim, vctrl where the line is
    REF_ERROR short of T: the line's count, the sampler's pattern, the correction's sign, the
    output duty and power, and the fits' inputs (div8's delay, the taps' duty drift)."""
    period = 1 / fin
    vref = line.vctrl_for(curve, period - REF_ERROR)
    if vref is None:
        raise wave.MeasureError(f"no vctrl of band {band} puts the line {REF_ERROR * 1e12:.0f} ps short of T")
    cycles = REF_START + REF_CYCLES + 3
    figures = {}
    say(figures, "ref_cycles", cycles, "{:d}")
    minutes = 0.0
    for placing in (1, 2):
        try:
            plot, instances, more = loop_deck(folder, "ref", fin, duty, band, vref, pol, code, cycles, reset=REF_RESET,
                                              saves=[f"v({q})" for q in QS], hold_codes=True)
        except deck.SimError as error:
            # ff_cold, pol 1 code 68: no operating point by ngspice's own transient op
            # (doc/notes/loop-calibration-codes.md); the held decks' one finds it
            if "Transient op failed" not in str(error) and "initial timepoint" not in str(error):
                raise
            print(f"note: ref: no operating point by ngspice's own; the held decks' transient op: {error}")
            plot, instances, more = loop_deck(folder, "ref", fin, duty, band, vref, pol, code, cycles, reset=REF_RESET,
                                              saves=[f"v({q})" for q in QS], hold_codes=True, optran=True)
        minutes += more
        ck0 = wave.edges(plot.time, plot["v(xk.ck0)"], vdd / 2)
        ck8 = wave.edges(plot.time, plot["v(xk.ck8)"], vdd / 2)
        released = wave.edges(plot.time, plot["v(start)"], vdd / 2)
        if not len(released) or released[0] > REF_START * period:
            raise wave.MeasureError(f"ref: the logic raised start at {released[:1] / period} cycles, not by {REF_START}")
        started = released[0] + period
        at, errors = wave.phase_errors(ck0[ck0 > started], ck8[ck8 > started])
        if len(errors) < REF_CYCLES:
            raise wave.MeasureError(f"ref: {len(errors)} cycles of phase error after start, not {REF_CYCLES}")
        # the line decks read the extracted line 16..33 ps shorter than the whole deck does
        # (ss_hot, tt): the start is placed again from the whole deck's own first error, once
        off = errors[0] + REF_ERROR
        if placing == 2 or abs(off) <= REF_PLACE_TOL:
            break
        say(figures, "ref_first_placed_error_ps", errors[0] * 1e12)
        slope = (line.td_at(curve, vref + 0.02) - line.td_at(curve, vref - 0.02)) / 0.04
        vref -= off / slope
    say(figures, "ref_vctrl_start_v", vref, "{:.4f}")
    say(figures, "ref_minutes", minutes)
    np.savetxt(folder / "phase_error_ref.csv", np.column_stack([at, errors]), header="time_s error_s", fmt="%.6e")
    at, errors = at[:REF_CYCLES], errors[:REF_CYCLES]
    begin, end = started, at[-1]
    say(figures, "ref_error_first_ps", errors[0] * 1e12)
    say(figures, "ref_error_last_ps", errors[-1] * 1e12)
    right, worst, pairs = reference.count(ck0, ck8, period, begin, end)
    say(figures, "ref_count_ok", int(right), "{:d}")
    say(figures, "ref_count_worst_ps", worst * 1e12, "{:.1f}")
    taps = {k: plot[f"v(xk.ck{k})"] for k in range(1, 9)}
    reads = {k: plot[f"v(q{k})"] for k in range(1, 9)}
    compared, wrong, where = reference.pattern(plot.time, taps, reads, ck0, vdd, begin, end - period)
    say(figures, "ref_pattern_reads", compared, "{:d}")
    say(figures, "ref_pattern_wrong", wrong, "{:d}")
    if wrong:
        print("note: ref: sampler reads wrong at " + ", ".join(f"q{k} {r / period:.1f}" for r, k in where[:8]))
    vc = plot["v(vctrl)"]
    v_first = float(np.interp(started, plot.time, vc))
    v_last = float(np.interp(end, plot.time, vc))
    slope = (line.td_at(curve, v_first + 0.02) - line.td_at(curve, v_first - 0.02)) / 0.04
    ok, ratio, moved = reference.correction(errors, v_first, v_last, slope)
    say(figures, "ref_correction_ok", int(ok), "{:d}")
    say(figures, "ref_error_ratio", ratio, "{:.3f}")
    say(figures, "ref_vctrl_move_mv", moved * 1e3)
    figures["right"] = int(right and wrong == 0 and ok)
    say(figures, "ref_right", figures["right"], "{:d}")
    try:
        say(figures, "ref_duty_pct", output_duty(plot, begin, end, vdd))
    except wave.MeasureError as error:
        print(f"note: ref: no output duty: {error}")
    figures.update(powers(plot, instances, begin, end, vdd, "ref_"))
    delay, ratio = behave.divider_delay(plot["v(xk.ckrx)"], plot["v(clk_ctl)"], vdd, plot.time)
    if abs(ratio - 8) > 0.5:
        raise wave.MeasureError(f"ref: div8 gives an edge pair every {ratio:.2f} clock falls")
    say(figures, "ref_div8_delay_ps", delay * 1e12, "{:.1f}")
    tap0 = wave.duty(ck0, wave.edges(plot.time, plot["v(xk.ck0)"], vdd / 2, rising=False), begin, end)
    tap8 = wave.duty(ck8, wave.edges(plot.time, plot["v(xk.ck8)"], vdd / 2, rising=False), begin, end)
    say(figures, "ref_duty_ck0_pct", tap0)
    say(figures, "ref_duty_ck8_pct", tap8)
    figures["div8_delay"] = delay
    figures["stage_drift"] = (tap8 - tap0) / 100 * period / 8
    figures["vlock"] = float(np.mean(plot["v(vctrl)"][(plot.time >= begin) & (plot.time <= end)]))
    # the line's input stage reshapes ckd (41 % in, 49 % at ck0 at tt): the fitted corrector
    # gives the clock whose first fitted stage makes ck0's pulse
    phase, width, edge = behave.clock_of(plot.time, plot["v(xk.ckd)"], vdd, begin, end, period)
    say(figures, "ref_duty_ckd_pct", 100 * width / period)
    figures["ckd"] = (phase, tap0 / 100 * period - figures["stage_drift"], edge)
    return figures


def vctrl_load(folder, fin, band, volts):
    """Capacitance on vctrl of the blocks the settling run takes off it (the line's and the
    interpolator's V-to-I gates), clock stopped, at volts: AC of 1 A into the node at LOAD_HZ."""
    lines = ["* khutap bench loop: the line's and the interpolator's load on vctrl",
             f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"',
             "vdd vdd 0 {vdd}", f"vbias vb 0 {volts:.4f}", "rb vb vctrl 1g", "iac 0 vctrl dc 0 ac 1",
             "xv 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 vctrl bt2 bt1 bt0 vdd 0 vcdl",
             "xi c0 c1 c2 c3 c4 c5 c6 c7 0 0 0 0 0 0 bt2 bt1 bt0 vctrl ci vdd 0 interp"]
    lines += [f"vb{k} bt{k} 0 {{{deck.thermometer(band)[f'bt{k}']}*vdd}}" for k in range(3)]
    lines += [".control", "set filetype=binary", f"ac lin 1 {LOAD_HZ:.3e} {LOAD_HZ:.3e}", "write load.raw v(vctrl)",
              ".endc", ".end"]
    path = folder / "load.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "load.log", folder / "load.raw")
    z = complex(np.asarray(raw.last(folder / "load.raw")["v(vctrl)"])[0])
    if not z.imag < 0:
        raise wave.MeasureError(f"vctrl's load at {LOAD_HZ:.3g} Hz is not a capacitance: {z}")
    return -1 / (2 * np.pi * LOAD_HZ * z.imag), minutes


def fitted(folder, fin, duty, vdd, band, params, ref):
    """The behavioural line, divider and corrector's clock at this corner, and the line's fit
    error at each of its points, in the settling run's top with vctrl held. A table
    corrected once by the first check's errors where they pass FIT_TOL (at T/50 the fitted
    stage reads up to 7 ps long: doc/notes/loop-two-run.md). Returns (defs, errors s, minutes)."""
    # fitted where the settling run goes: the fitted stage lost band 2's pulse at 0.567 V at ff_cold
    # (lock at 1.208 V), 0.6 V under any point the run reaches
    curve = [(v, td) for v, td in zip(params.vgrid, params.td[band])
             if math.isfinite(td) and v >= ref["vlock"] - FIT_BELOW]
    if len(curve) < 2:
        raise wave.MeasureError(f"the line fit has {len(curve)} points within {FIT_BELOW} V under the lock point")
    load, minutes = vctrl_load(folder, fin, band, ref["vlock"])
    print(f"fit_vctrl_load_ff = {load * 1e15:.1f}")
    table = curve
    for attempt in (1, 2):
        defs = (behave.line_cell(table, params.bias_tau, vdd, ref["stage_drift"], load) + behave.divider_cell(ref["div8_delay"], vdd)
                + behave.clock_cell(ref["ckd"][0], ref["ckd"][1], 1 / fin, ref["ckd"][2], vdd))
        (folder / f"fit{attempt}").mkdir(exist_ok=True)
        modelled, _, more = line_runs(folder / f"fit{attempt}", "fit", fin, duty, [(band, v) for v, _ in curve],
                                      pump=False, cells=FIT, defs=defs, left_out=SETTLE_LEFT_OUT, cycles=FIT_CYCLES)
        minutes += more
        errors = behave.fit_errors([td for _, td in curve], modelled)
        print(f"line fit {attempt}, band {band}: " + ", ".join(f"{v:.3f} V {e * 1e12:+.1f} ps" for (v, _), e in zip(curve, errors)))
        if np.max(np.abs(errors)) <= behave.FIT_TOL:
            break
        table = [(v, td - e) for (v, td), e in zip(table, errors)]
    return defs, errors, minutes


COST_VARIANTS = [
    ("whole", {}, ()),
    ("vcdl_div8_fitted", {"xvcdl": "vcdl_fit", "xdiv8": "div8_fit"}, ()),
    ("dcc_fitted", {"xdcc": "dcc_fit"}, ()),
    ("interp_obuf_out", {}, ("xinterp", "xobuf")),
    ("vcdl_fitted", {"xvcdl": "vcdl_fit"}, ()),
    ("div8_fitted", {"xdiv8": "div8_fit"}, ()),
    ("tapsamp_out", {}, ("xtapsamp",)),
    ("dutydet_out", {}, ("xdutydet",)),
    ("settle", FIT, SETTLE_LEFT_OUT),
    ("settle_tapsamp_out", FIT, SETTLE_LEFT_OUT + ("xtapsamp",)),
    ("settle_dutydet_out", FIT, SETTLE_LEFT_OUT + ("xdutydet",)),
]
COST_SHORT, COST_LONG = 4, 16


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", Path(log).read_text(errors="replace"))
    if not found:
        raise deck.SimError(f"{log}: no analysis time (rusage)")
    return float(found[-1])


def cost(folder, fin, duty, vdd, which):
    """Seconds a cycle of the loop deck, whole and with blocks fitted or left out: the analysis
    time of a COST_LONG-cycle run less a COST_SHORT-cycle one (operating point and start-up
    cancel), vctrl near lock, the logic in d_cosim."""
    period = 1 / fin
    band, curve, _, _ = measure_line(folder, fin, duty)
    vref = line.vctrl_for(curve, period - REF_ERROR)
    defs = (behave.line_cell(curve, 2.5e-9, vdd) + behave.divider_cell(300e-12, vdd)
            + behave.clock_cell(0.5 * period, 0.5 * period, period, 60e-12, vdd))
    for name, cells, left_out in COST_VARIANTS:
        if which and name not in which:
            continue
        seconds = []
        for cycles in (COST_SHORT, COST_LONG):
            loop_deck(folder, f"cost_{name}_{cycles}", fin, duty, band, vref, 0, 0, cycles, reset=REF_RESET,
                      cells=cells, defs=defs, left_out=left_out)
            seconds.append(analysis_seconds(folder / f"cost_{name}_{cycles}.log"))
        print(f"cost_{name}_s_per_cycle = {(seconds[1] - seconds[0]) / (COST_LONG - COST_SHORT):.3f}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--until", choices=["model", "calibrate", "loop"], default="loop")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop (make lock)")
    parser.add_argument("--cost", nargs="*", help="seconds a cycle of the loop deck, whole and by block")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    if args.until == "model":
        import model_blocks  # the model bench: block runs, then the model
        return model_blocks.main()
    began = time.monotonic()
    folder = Path(deck.env("SIGNOFF_DIR")).resolve()
    fin = float(deck.env("SIGNOFF_FIN_MHZ")) * 1e6
    duty = float(deck.env("SIGNOFF_DUTY_IN"))
    vdd = float(deck.env("SIGNOFF_VDD"))
    period = 1 / fin
    if args.cost is not None:
        return cost(folder, fin, duty, vdd, args.cost)
    minutes = {}

    band, curve, vtest, minutes["line"] = measure_line(folder, fin, duty)
    print(f"line_minutes = {minutes['line']:.2f}", flush=True)
    print(f"vtest_v = {vtest:.4f}")
    v0 = line.vctrl_for(curve, (1 - START_SHORT) * period)
    if v0 is None:
        # No measured vctrl in the kept band starts the line 0.1 T short: start from the
        # shortest point measured, which is still short of T by the band search's rule.
        v0 = max(v for v, td in curve if np.isfinite(td))
        print(f"note: band {band} cannot start 0.1 T short; starting at vctrl {v0:.3f} V")
    print(f"band = {band}")
    print(f"vctrl_start_v = {v0:.4f}")
    print(f"td_start_ps = {line.td_at(curve, v0) * 1e12:.1f}")
    vlock = line.vctrl_for(curve, period)

    pol, code, minutes["cal"] = calibrate(folder, fin, duty, band, v0 if vlock is None else vlock)
    print(f"trim_pol = {pol}")
    print(f"trim_code = {code}")
    print(f"cal_minutes = {minutes['cal']:.2f}", flush=True)
    if args.until == "calibrate":
        return 0
    import model
    model_failed, params, n_long, n_in = None, None, None, None
    try:
        params, n_long, n_in, minutes["model"] = model_step(folder, fin, duty, band, curve, vtest, v0,
                                                              v0 if vlock is None else vlock)
        print(f"model_minutes = {minutes['model']:.2f}")
        if n_long is not None:
            print(f"n_model_long = {n_long}")
        else:
            print("note: the model's step never settles; the loop runs its fixed length")
        if n_in is not None:
            print(f"n_model_window = {n_in}")
    except (deck.SimError, raw.RawError, wave.MeasureError, ValueError) as error:
        model_failed = error
        print(f"note: the model's block runs failed; the loop runs {LOOP_CYCLES} cycles: {error}")
    cycles = loop_length(n_long, n_in)
    print(f"loop_cycles = {cycles}", flush=True)

    figures, ref = {}, None
    if args.whole:
        plot, instances, minutes["loop"] = run_loop(folder, fin, duty, vdd, band, v0, pol, code, cycles)
        print(f"loop_minutes = {minutes['loop']:.2f}")
        figures, errors, window = settled(plot, folder, "loop", period, vdd)
        if window is None:
            return 0
        try:
            say(figures, "duty_pct", output_duty(plot, *window, vdd))
        except wave.MeasureError as error:
            # A dead or glitching output is the circuit's failure: no duty is printed, so the
            # duty rows fail as unmeasured.
            print(f"note: no output duty: {error}")
        powers(plot, instances, *window, vdd)
    else:
        print("note: two runs (the specification's form past 30 minutes a corner): the settling run "
              "(vcdl, div8 and the corrector's output behavioural, fitted at this corner, interp and obuf out; "
              "settle_*) gives locked's error and flag, "
              "spe_ps, vctrl_v, n_tr, logic_locked, model_err_pct; ten reference cycles of the whole "
              "transistor deck (ref_*) give the count, the pattern, the correction's sign, duty_pct and "
              "power_mw; locked needs both; duty_code37_pct is the held whole deck")
        # the model's grid adds points on the step's path, where the lock lies
        grid = curve if params is None else [(v, td) for v, td in zip(params.vgrid, params.td[band]) if math.isfinite(td)]
        # the pfd's start pulse falls inside the ten cycles; a start past it stalled ngspice's
        # operating point at ff_cold (loop-ref-overshoot.md)
        ref = reference_run(folder, fin, duty, vdd, band, grid, pol, code)
        minutes["ref"] = ref["ref_minutes"]
        if params is None:
            raise deck.SimError(f"the model's block runs failed, so the line has no fit: {model_failed}")
        defs, errors, minutes["fit"] = fitted(folder, fin, duty, vdd, band, params, ref)
        print(f"fit_minutes = {minutes['fit']:.2f}")
        say(figures, "fit_line_err_ps", float(np.max(np.abs(errors))) * 1e12)
        plot, _, minutes["settle"] = loop_deck(folder, "settle", fin, duty, band, v0, pol, code, cycles, cells=FIT,
                                               defs=defs, left_out=SETTLE_LEFT_OUT)
        print(f"settle_minutes = {minutes['settle']:.2f}")
        delay, _ = behave.divider_delay(plot["v(xk.ckrx)"], plot["v(clk_ctl)"], vdd, plot.time)
        say(figures, "fit_div8_err_ps", (delay - ref["div8_delay"]) * 1e12, "{:.1f}")
        ck0 = behave.clock_of(plot.time, plot["v(xk.ck0)"], vdd, plot.time[-1] - 8 * period, plot.time[-1], period)
        say(figures, "fit_ck0_duty_err_pct", 100 * ck0[1] / period - ref["ref_duty_ck0_pct"])
        found, errors, window = settled(plot, folder, "settle", period, vdd, "settle_")
        if window is None:
            print("locked = 0")
            return 0
        for name in ("error_held", "logic_locked", "spe_ps", "n_tr", "vctrl_v"):
            if name in found:
                say(figures, name, found[name], "{:d}" if isinstance(found[name], int) else "{:.4f}")
        figures["locked"] = int(found["locked"] and ref["right"] and abs(figures["fit_line_err_ps"]) <= behave.FIT_TOL * 1e12)
        print(f"locked = {figures['locked']}")
        if "ref_duty_pct" in ref:
            say(figures, "duty_pct", ref["ref_duty_pct"])
        say(figures, "power_mw", ref["ref_power_mw"], "{:.4f}")
        if abs(figures["fit_line_err_ps"]) > behave.FIT_TOL * 1e12:
            raise wave.MeasureError(f"the line's fit is {figures['fit_line_err_ps']:.1f} ps off, more than "
                                    f"{behave.FIT_TOL * 1e12:.0f}")
    # phase code 37, same trim, the line held where the loop locked
    code37, minutes["phase37"] = held_duty(folder, "phase37", fin, duty, band, figures["vctrl_v"],
                                           {"pol": [(0, pol)], **phase_pins(37)}, [code])
    if np.isfinite(code37[0]):
        print(f"duty_code37_pct = {code37[0]:.2f}")
    else:
        print("note: no output pulse at phase code 37")
    print(f"phase37_minutes = {minutes['phase37']:.2f}")
    print("minutes by part: " + ", ".join(f"{k} {v:.2f}" for k, v in minutes.items()))
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")
    if model_failed is not None:
        raise deck.SimError(f"the model's block runs failed: {model_failed}")
    # the model's step as long as the transistors' (its settled mean taken over the same window)
    model_errors, _ = model.loop.step_response(params, fin, duty, band, cycles=model.loop.START_CYCLE + 1 + len(errors))
    n_model = model.loop.settle_cycles(model_errors)
    if n_model is not None:
        print(f"n_model = {n_model}")
    n_tr = figures.get("n_tr")
    if n_model is not None and n_tr:
        print(f"model_err_pct = {100 * abs(n_model - n_tr) / n_tr:.1f}")
    else:
        print("note: no model_err_pct: the model or the loop did not settle")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimError, raw.RawError, wave.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
