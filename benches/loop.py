#!/usr/bin/env python3
"""Bench loop: the closed khutap loop on transistors with the logic in d_cosim, at one corner;
with --until model, the model bench; --until calibrate stops after the trim's calibration."""

import argparse
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from khutap import deck, line, raw, wave  # noqa: E402
from khutap.deck import header_lines, instance  # noqa: E402

CURVE_STEPS = [0.1, -0.15, -0.4, -0.65]  # vctrl points of the kept band, from vtest
START_SHORT = 0.10      # the line starts this share of T short of lock
LOOP_CYCLES = 320       # strobes of the held decks; the loop run's length where the model failed
START_AT = 24           # cycle the logic raises start in the loop run (rst_n at 8, start 16 later)
LOOP_FLOOR = 160        # shortest loop run, input cycles
LOOP_MARGIN = 8
FLAG_CYCLES = 16 * 8 + 24 + 16  # 16 good reads a clk_ctl apart, their latency (150 in all at ff_cold), held 16
ENTRY_MARGIN = 1.5      # model 77 cycles into the window, transistors 90 (ff_cold, L2); ss_hot flagged late (L3)
LOOP_TIMEOUT_S = 3600   # a d_cosim that hangs (a missing vvp file) fails here
WINDOW = 64             # lock is judged on the last WINDOW cycles
TAPS = [f"ck{k}" for k in range(9)]


def line_cycles(fin):
    """Cycles a line point runs from its operating point, its delay read in the one before last:
    past 6 ns (within 0.3 % of its value at 9 ns, tt, band 0 at 0.35 V), the third at the earliest."""
    return max(3, math.ceil(6e-9 * fin)) + 2


def line_runs(folder, name, fin, duty, points, pump):
    """One transient a point, each from its own operating point, so the line's bias has settled
    (the bias takes ~10 ns to follow a vctrl step, eight cycles at 800 MHz). A point is
    (band, vctrl); vctrl None means the pump's preset holds vctrl at vtest (psel = 0) instead of
    a source. Returns the line delay at each point (inf where the clock did not get through) and
    the ladder's vtest."""
    period = 1 / fin
    text, instances = deck.metered_top(drop=() if pump else ("xcp",))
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
    lines += [".options klu", ".control", "set filetype=binary"]
    sets = [{**deck.band_params(band), **({} if volts is None else {"vc": f"{volts:.4f}"})} for band, volts in points]
    lines += deck.points(sets, f"tran {period / 50:.4e} {line_cycles(fin) * period:.6e}", name, f"{saves} v(xk.vtest) v(vctrl)")
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
    delays, vtest = [], None
    vdd = float(deck.env("SIGNOFF_VDD"))
    for index in range(len(points)):
        plot = raw.last(folder / f"{name}{index}.raw")
        taps = [wave.edges(plot.time, plot[f"v(xk.{tap})"], vdd / 2) for tap in TAPS]
        start = (line_cycles(fin) - 2) * period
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


CAL_CODES = [0, 16, 32, 64, 96, 128, 160, 192, 224, 255]  # trim codes read a calibration run
CAL_CYCLES = 12         # cycles a code from its operating point; duty read on the last four
CAL_SPLIT = 7           # codes in the first calibration deck; the rest run beside it or after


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
    lines += [f"vvc vctrl 0 {vhold:.5f}", ".param " + " ".join(f"c{k}=0" for k in range(8)), ".options klu",
              ".control", "set filetype=binary", deck.OPTRAN]
    sets = [{f"c{k}": (code >> k) & 1 for k in range(8)} for code in codes]
    lines += deck.points(sets, f"tran {period / 50:.4e} {CAL_CYCLES * period:.6e}", name, "v(ckout)")
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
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


def calibrate(folder, fin, duty, band, vlock, beside=None):
    """The trim code for this corner: output duty against code on its transistors, the
    detector's trip (rx, obuf, dutydet), and the SAR on that curve (interpolated between the
    codes read) against that trip. One worker beside the main thread, so two ngspice run at
    once at most: the worker takes the detector, then beside (the model's block runs), then the
    codes after CAL_SPLIT unless the main thread gets to them first.
    Returns (pol, code, minutes, beside's result or error)."""
    import model_blocks
    started = time.monotonic()

    def held(name, pol, codes):
        return dict(zip(codes, held_duty(folder, name, fin, duty, band, vlock, {"pol": [(0, pol)]}, codes)[0]))

    def model_runs():
        try:
            return beside()
        except (deck.SimError, raw.RawError, wave.MeasureError, ValueError) as error:
            return error

    (folder / "det").mkdir(exist_ok=True)
    with ThreadPoolExecutor(1) as worker:
        trip = worker.submit(model_blocks.detector, folder / "det", fin)
        aside = worker.submit(model_runs) if beside else None
        code0 = held("cal_code0", 0, [0])[0]
        offset = trip.result()[0]["det_offset"]
        print(f"calibration: duty at code 0: {code0:.2f} %; the detector trips at {50 + offset:.2f} %", flush=True)
        print(f"det_offset_pct = {offset:.3f}")
        pol = 0 if code0 > 50 + offset else 1
        late = worker.submit(held, f"cal_pol{pol}_1", pol, CAL_CODES[CAL_SPLIT:])
        found = held(f"cal_pol{pol}_0", pol, CAL_CODES[:CAL_SPLIT])
        # the worker is still on the model's runs: take the rest here
        found.update(held(f"cal_pol{pol}_1", pol, CAL_CODES[CAL_SPLIT:]) if late.cancel() else late.result())
        result = aside.result() if aside else None
    duties = [found[c] for c in CAL_CODES]
    print("calibration pol %d: " % pol + ", ".join(f"{c}: {d:.2f} %" for c, d in zip(CAL_CODES, duties)), flush=True)
    known = [(c, d) for c, d in zip(CAL_CODES, duties) if np.isfinite(d)]

    def duty_at(p, code):
        if p != pol:
            return code0 if code == 0 else np.nan
        last = max(c for c, _ in known)
        if code > last:
            return np.nan  # past the last code with a pulse
        return float(np.interp(code, [c for c, _ in known], [d for _, d in known]))
    chosen, code = sar(duty_at, offset)
    if chosen != pol:
        raise wave.MeasureError(f"the SAR chose pol {chosen}, the calibration read pol {pol}")
    return pol, code, (time.monotonic() - started) / 60, result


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
    command = ["iverilog", "-g2012", "-s", "khutap_cosim", "-Pkhutap_cosim.STRAP=1",
               f"-Pkhutap_cosim.STRAP_BAND={band}", f"-Pkhutap_cosim.STRAP_TRIM={pol * 256 + code}",
               f"-Pkhutap_cosim.SP={COSIM_SP}", "-o", str(folder / "khutap_cosim"), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not (folder / "khutap_cosim").is_file():
        raise deck.SimError(f"iverilog failed on the logic: {done.stderr.strip()[:400]}")


def logic_lines():
    """The logic in d_cosim: every input through an adc_bridge at vdd/2, every pin it drives
    through a dac_bridge and the bench's 1 kohm."""
    inputs = [f"d_{name}" for name in LOGIC_IN]
    outputs = [f"d_{name}" for name in LOGIC_OUT]
    analog = [f"lg_{name}" if name in STATUS else f"{name}_drv" for name in LOGIC_OUT]
    lines = [".model to_d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
             ".model to_a dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
             '.model ctl d_cosim simulation="ivlng" sim_args=["khutap_cosim"] delay=10p',
             f"aadc [{' '.join(LOGIC_IN)}] [{' '.join(inputs)}] to_d",
             f"actl [{' '.join(inputs)}] [{' '.join(outputs)}] ctl",
             f"adac [{' '.join(outputs)}] [{' '.join(analog)}] to_a"]
    lines += [f"rc_{name} {name}_drv {name} {deck.CONTROL_R}" for name in LOGIC_OUT if name not in STATUS]
    return lines


def run_loop(folder, fin, duty, vdd, band, v0, pol=0, code=0, cycles=LOOP_CYCLES):
    """The whole transistor deck with the logic's RTL in d_cosim, from the preset codes."""
    period = 1 / fin
    text, instances = deck.metered_top()
    top = folder / "top_loop.spice"
    top.write_text(text)
    ports = deck.ports_of_top()
    stop = cycles * period
    compile_logic(folder, band, pol, code)
    lines = ["* khutap bench loop, step 3: the whole transistor loop and the logic", *header_lines(top)]
    lines += instance(ports, instances)
    lines += deck.clock("ck", "ckin", fin, duty)
    lines += deck.control("rst_n", [(0, 0), (RESET_CYCLES * period, 1)])
    lines += logic_lines()
    lines += [f".ic v(vctrl)={v0:.5f}"]
    saves = " ".join([f"v(xk.{tap})" for tap in TAPS] + ["v(vctrl)", "v(ckout)", "v(start)", "v(strobe)", "v(lg_locked)"]
                     + [f"i(vam_{one})" for one in instances])
    lines += [".options klu", f".tran {period / 50:.4e} {stop:.6e}", ".control", "set filetype=binary", "run",
              f"write loop.raw {saves}", ".endc", ".end"]
    path = folder / "loop.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "loop.log", folder / "loop.raw", timeout_s=LOOP_TIMEOUT_S, shim_step=period / 50)
    return raw.last(folder / "loop.raw"), instances, minutes


def loop_length(n_model, n_in=None):
    """Input cycles of the loop run: start, then the model's settling half again and the lock
    window, or its entry into tapsamp's fine window and the logic's flag, whichever ends later."""
    if n_model is None:
        return LOOP_CYCLES
    after = 1.5 * n_model + WINDOW
    if n_in is not None:
        after = max(after, ENTRY_MARGIN * n_in + FLAG_CYCLES)
    return max(LOOP_FLOOR, math.ceil(START_AT + after + LOOP_MARGIN))


def model_step(folder, fin, duty, band, curve, vtest, v0, vlock):
    """The model on the loop's step, from this corner's block runs and the line curve above.
    Returns (params, its settling and its entry into the fine window over a long run, minutes)."""
    import model
    import model_blocks
    params, minutes = model_blocks.measure_for_loop(folder / "model", fin, duty, band, curve, vtest, v0, vlock)
    (folder / "model" / "params.json").write_text(json.dumps(params.as_dict(), indent=1))
    errors, _ = model.loop.step_response(params, fin, duty, band)
    return params, model.loop.settle_cycles(errors), model.loop.inside_from(errors, params.window, params.window_late), minutes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--until", choices=["model", "calibrate", "loop"], default="loop")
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

    band, curve, vtest, line_minutes = measure_line(folder, fin, duty)
    print(f"line_minutes = {line_minutes:.2f}", flush=True)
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

    # the model beside the calibration: its settling sets the loop run's length
    import model
    beside = None if args.until == "calibrate" else (
        lambda: model_step(folder, fin, duty, band, curve, vtest, v0, v0 if vlock is None else vlock))
    pol, code, cal_minutes, stepped = calibrate(folder, fin, duty, band, v0 if vlock is None else vlock, beside)
    print(f"trim_pol = {pol}")
    print(f"trim_code = {code}")
    print(f"cal_minutes = {cal_minutes:.2f}", flush=True)
    model_failed, params, n_long, n_in = None, None, None, None
    if isinstance(stepped, Exception):
        model_failed = stepped
        print(f"note: the model's block runs failed; the loop runs {LOOP_CYCLES} cycles: {stepped}")
    elif stepped is not None:
        params, n_long, n_in, model_minutes = stepped
        print(f"model_minutes = {model_minutes:.2f}")
        if n_long is not None:
            print(f"n_model_long = {n_long}")
        else:
            print("note: the model's step never settles; the loop runs its fixed length")
        if n_in is not None:
            print(f"n_model_window = {n_in}")
    cycles = loop_length(n_long, n_in)
    print(f"loop_cycles = {cycles}", flush=True)
    if args.until == "calibrate":
        return 0

    plot, instances, loop_minutes = run_loop(folder, fin, duty, vdd, band, v0, pol, code, cycles)
    print(f"loop_minutes = {loop_minutes:.2f}")
    ck0 = wave.edges(plot.time, plot["v(xk.ck0)"], vdd / 2)
    ck8 = wave.edges(plot.time, plot["v(xk.ck8)"], vdd / 2)
    released = wave.edges(plot.time, plot["v(start)"], vdd / 2)
    if not len(released):
        raise wave.MeasureError("the logic never raised start")
    print(f"start_cycle = {released[0] / period:.1f}")
    started = released[0] + period
    at, errors = wave.phase_errors(ck0[ck0 > started], ck8[ck8 > started])
    np.savetxt(folder / "phase_error.csv", np.column_stack([at, errors]), header="time_s error_s", fmt="%.6e")
    if len(errors) < WINDOW:
        print(f"note: only {len(errors)} cycles of phase error; the line or the pfd stopped")
        print("locked = 0")
        return 0
    held, spe, moved = wave.lock(errors, WINDOW)
    begin, end = at[-WINDOW], at[-1]
    inside = (plot.time >= begin) & (plot.time <= end)
    flag = plot["v(lg_locked)"]
    raised = wave.edges(plot.time, flag, vdd / 2)
    tail = plot.time >= end - 16 * period
    flag_held = bool(np.all(flag[tail] > vdd / 2))  # up at the end of the run
    print(f"error_held = {int(held)}")
    print(f"logic_locked = {int(flag_held)}")
    if len(raised):
        print(f"lock_flag_cycle = {raised[0] / period:.1f}")
    print(f"locked = {int(held and flag_held)}")
    print(f"spe_ps = {spe * 1e12:.2f}")
    print(f"drift_ps = {abs(moved) * 1e12:.2f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    final = float(np.mean(errors[-WINDOW:]))
    try:
        n_tr = wave.settle_cycles(errors, final)
        print(f"n_tr = {n_tr}")
    except wave.MeasureError as error:
        n_tr = None
        print(f"note: {error}")
    vlocked = float(np.mean(plot["v(vctrl)"][inside]))
    print(f"vctrl_v = {vlocked:.4f}")
    rises = wave.edges(plot.time, plot["v(ckout)"], vdd / 2)
    falls = wave.edges(plot.time, plot["v(ckout)"], vdd / 2, rising=False)
    try:
        print(f"duty_pct = {wave.duty(rises, falls, begin, end):.2f}")
    except wave.MeasureError as error:
        # A dead or glitching output is the circuit's failure: no duty is printed, so the
        # duty rows fail as unmeasured.
        print(f"note: no output duty: {error}")
    # phase code 37, same trim, the line held where the loop locked
    code37, more = held_duty(folder, "phase37", fin, duty, band, vlocked, {"pol": [(0, pol)], **phase_pins(37)}, [code])
    if np.isfinite(code37[0]):
        print(f"duty_code37_pct = {code37[0]:.2f}")
    else:
        print("note: no output pulse at phase code 37")
    print(f"phase37_minutes = {more:.2f}")
    total = 0.0
    for one in instances:
        current = np.trapezoid(plot[f"i(vam_{one})"][inside], plot.time[inside]) / (plot.time[inside][-1] - plot.time[inside][0])
        total += current * vdd
        print(f"power_{one[1:]}_mw = {current * vdd * 1e3:.4f}")
    print(f"power_mw = {total * 1e3:.4f}")
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")
    if model_failed is not None:
        raise deck.SimError(f"the model's block runs failed: {model_failed}")
    # the model's step as long as the transistors' (its settled mean taken over the same window)
    model_errors, _ = model.loop.step_response(params, fin, duty, band, cycles=model.loop.START_CYCLE + 1 + len(errors))
    n_model = model.loop.settle_cycles(model_errors)
    if n_model is not None:
        print(f"n_model = {n_model}")
    if n_model is not None and n_tr:
        print(f"model_err_pct = {100 * abs(n_model - n_tr) / n_tr:.1f}")
    else:
        print("note: no model_err_pct: the model or the transistor loop did not settle")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimError, raw.RawError, wave.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
