#!/usr/bin/env python3
"""Bench model: khutap's blocks measured at the bench's own corner, then the phase-domain model."""

import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model  # noqa: E402
from khutap import deck, raw, wave  # noqa: E402
from model.params import Params  # noqa: E402

LINE_DUTY = 50.0                           # the line's clock in lock, after the trim
REF_BAND = 1                               # the line's curve in full in one band
REF_V = [0.35, 0.5, 0.6, 0.7, 0.85, 1.1, 1.35]   # speed is linear between (knee near 0.6 V)
BAND_V = [0.6, 1.35]                       # the other bands: their ratio to it
TRIM_POINTS = [(0, 0), (0, 255), (1, 0), (1, 64), (1, 128), (1, 255)]   # (pol, code), at the bench's duty
BIAS_V = 0.8                               # vctrl for the line's bias pole
BIAS_HZ = (1e5, 1e10)                      # the pole near 20..60 MHz
TRIM_CYCLES = 5                            # from the operating point: no bias to follow
TRIM_BAND, TRIM_V = 1, 1.35                # line fast, so it passes every width
PUMP_V = 0.8                               # vctrl held for the pump's gain
PUMP_PH = [-40, -15, 0, 15, 40]            # ps, t(fb) - t(ref); the gain is not one slope
OFFSET_V = [0.5, 0.8, 1.1]                 # vctrl for the charge at zero error
PUMP_CYCLES = 22                           # start at 2.2, the lag settled by 15 (ss_hot: 0.3 %)
ICP_V = [0.35, 0.55, 0.75, 0.95, 1.15, 1.35, 1.45]
DET_DUTY = [48.0, 52.0]
DET_NS = 160                               # 10 filter time constants
WIN_STEP = 1.5e-12                         # ck8 against ck0, a cycle, from WIN_FROM
WIN_FROM = -39e-12                         # on the -45 ps sweep's points
WIN_CYCLES = 54                            # -39..+40.5 ps: 15 ps past the widest window read (24.6, ss_hot)
WIN_T0 = 200e-12
CAP_V = [0.5, 0.8, 1.1]                    # vctrl for the loop node's capacitance
CAP_HZ = (1e4, 1e8)                        # a decade either side of any branch the loop could see


def settle_cycles(fin):
    """A line point from its own operating point is read in its cycle after 6 ns (within 0.3 %
    of its value at 9 ns, tt, band 0 at 0.35 V), and in its third cycle at the earliest."""
    return max(3, math.ceil(6e-9 * fin)) + 2


def first_run(folder, name, lines, control, raw_path):
    """The deck's first point run alone, ngspice's own op, as deck.op_options probes it; the
    rest of the deck gets `.options gminsteps=0` where that op reached source stepping (the
    probe's op is the first point's, so the point is not run twice). Returns (options, minutes)."""
    path = folder / f"{name}_first.sp"
    path.write_text("\n".join([*lines, ".control", "set num_threads=1", "set filetype=binary", *control, ".endc", ".end"]) + "\n")
    minutes = deck.run(path, folder / f"{name}_first.log", raw_path)
    return deck.gmin_options(name, folder / f"{name}_first.log"), minutes


def probe_lines(folder, name):
    """After the deck's first point, ngspice's own op: `option gminsteps=0` for the rest of the
    run where that op reached source stepping, as first_run reads it, with no second load of the
    deck (72 s for the line deck at a load of 8). The log so far stays as NAME_first.log."""
    script = folder / f"{name}_op.sh"
    # ngspice's notes go to stderr, unbuffered: the first op's are in the log by now
    script.write_text(f"cp {name}.log {name}_first.log\n"
                      f'if grep -q -e "Starting source stepping" -e "Transient op started" {name}_first.log; then echo 1; else echo 0; fi\n')
    return [f"set gmin_failed = `sh {script.name}`", "if $gmin_failed = 1", "option gminsteps=0", "end"]


# ---- line, dcc, interp, obuf: the loop's own netlist with vctrl held ----

LINE_DROP = ("xcp", "xdiv8", "xdutydet")
# ckd drives only the line's input: its width reads the same without the taps' blocks
TRIM_DROP = LINE_DROP + ("xpfd", "xtapsamp", "xinterp", "xobuf")
TRIM_STEP = 10e-12                         # T/50 (50 ps at 400 MHz) read ckd up to 30 ps off 5 ps; 10 ps within 2.1
TITLES = {"line": "line, corrector, interpolator, buffer", "trim": "receiver, corrector, line"}


def held_top(folder, name, drop):
    """The metered top without drop, less the top's wire caps on nodes no kept block reaches
    (a node on a capacitor alone has no operating point)."""
    text, instances = deck.metered_top(drop=drop)
    kept, touched = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x":
            touched.update(words[1:-1])
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "c" and not {words[1], words[2]} <= touched | {"vss"}:
            continue
        kept.append(line)
    top = folder / f"top_{name}.spice"
    top.write_text("\n".join(kept))
    return top, instances


def held_points(folder, name, fin, duty, points, saves, drop=LINE_DROP, step=None, tail=()):
    """One transient a point (band, vctrl, pol, code, cycles) at step (T/50 where None), each from
    its own operating point, then tail. Returns (plots a point, options, minutes)."""
    period = 1 / fin
    vdd = float(deck.env("SIGNOFF_VDD"))
    top, instances = held_top(folder, name, drop)
    lines = [f"* khutap bench model: {TITLES[name]} at held vctrl",
             *deck.header_lines(top), *deck.instance(deck.ports_of_top(), instances)]
    if "xobuf" in drop:
        lines = [line for line in lines if not line.startswith("cl ckout")]
    lines += [f"vck ckin_src 0 pulse(0 {{vdd}} 0 {deck.EDGE:.3e} {deck.EDGE:.3e} {duty / 100 * period - deck.EDGE:.6e} {period:.6e})",
              "rck ckin_src ckin 50"]
    held = ["pol"] + [f"t{k}" for k in range(8)] + [f"bt{k}" for k in range(3)]
    for pin in held:
        lines += [f"vc_{pin} {pin}_drv 0 dc 0", f"rc_{pin} {pin}_drv {pin} {deck.CONTROL_R}"]
    for pin in [f"s{k}" for k in range(6)] + ["preset", "psel", "start", "wsel", "strobe"]:
        lines += deck.control(pin, [(0, 0)])
    lines += deck.control("rst_n", [(0, 0)])
    lines += ["vvc vctrl 0 dc 1.0 ac 1", ".options klu method=trap"]

    def alter(band, volts, pol=0, code=0):
        levels = {"pol": pol, **{f"t{k}": (code >> k) & 1 for k in range(8)}, **deck.thermometer(band)}
        return [f"alter vvc dc = {volts:.4f}"] + [f"alter vc_{pin} dc = {levels[pin] * vdd:.4f}" for pin in held]
    # points on one operating point share one run, the longest (the shorter read on its own cycles)
    runs = {}
    for band, volts, pol, code, cycles in points:
        key = (band, round(volts, 4), pol, code)
        runs[key] = max(runs.get(key, 0), cycles)
    keys = list(runs)
    control = [alter(*key) + [f"tran {step or period / 50:.4e} {runs[key] * period:.6e}", f"write {name}{index}.raw {saves}"]
               for index, key in enumerate(keys)]
    lines += [".control", "set num_threads=1", "set filetype=binary", *control[0], *probe_lines(folder, name)]
    # alter, not alterparam: a reset a point re-reads the kit's models (20 s of a 40 s point)
    lines += [line for point in control[1:] for line in point]
    lines += [line for step in tail for line in (alter(*step[0]) + list(step[1:]))] + [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    last = tail[-1][-1].split()[1] if tail else f"{name}{len(keys) - 1}.raw"
    minutes = deck.run(path, folder / f"{name}.log", folder / last)
    options = deck.gmin_options(name, folder / f"{name}_first.log")
    plots = []
    for band, volts, pol, code, cycles in points:
        plot = raw.last(folder / f"{name}{keys.index((band, round(volts, 4), pol, code))}.raw")
        time = np.asarray(plot.time, float)
        kept = time <= cycles * period * (1 + 1e-9)          # a shared run: this point's own cycles
        plots.append((time[kept], {node: np.asarray(plot[node], float)[kept] for node in saves.split()}, cycles))
    return plots, options, minutes


def line_deck(folder, fin, duty, points, bias_at=None):
    """One transient a point (band, vctrl, pol, code, cycles), each from its own operating point;
    bias_at (band, vctrl): an AC run from vctrl to the line's bias node vbp. Returns (found,
    bias pole, the op options, minutes)."""
    period = 1 / fin
    vdd = float(deck.env("SIGNOFF_VDD"))
    saves = " ".join([f"v(xk.ck{k})" for k in range(9)] + ["v(xk.ckd)", "v(xk.ckrx)", "v(ckout)", "v(xk.xpfd.refi)", "v(xk.xpfd.fbi)",
                                                        "v(xk.vlo)", "v(xk.vtest)", "v(xk.vstart)"])
    tail = [(bias_at, f"ac dec 10 {BIAS_HZ[0]:.3e} {BIAS_HZ[1]:.3e}", "write line_ac.raw v(xk.xvcdl.vbp)")] if bias_at else []
    plots, options, minutes = held_points(folder, "line", fin, duty, points, saves, tail=tail)
    found = []
    for time, at, cycles in plots:
        rise = lambda node: wave.edges(time, at[node], vdd / 2)
        start, stop = (cycles - 3) * period, cycles * period
        taps = [rise(f"v(xk.ck{k})") for k in range(9)]
        try:
            td = sum(wave.stage_delays(taps, (cycles - 2) * period, (cycles - 0.9) * period))
        except wave.MeasureError:
            td = math.inf                  # the clock did not get through
        if skips_a_cycle(taps[8], start, stop, period):
            td = math.inf
        try:
            def late(node, tap):
                launched = wave.window(rise(tap), start, stop)
                delays = wave.follow(launched, rise(node)) - launched
                if not np.isfinite(delays).any():
                    raise wave.MeasureError(f"no edge of {node} after {tap}")
                return float(np.nanmedian(delays))
            skew = late("v(xk.xpfd.fbi)", "v(xk.ck8)") - late("v(xk.xpfd.refi)", "v(xk.ck0)")
        except (wave.MeasureError, ValueError):
            skew = math.nan
        widths = {"skew": skew, "ladder": [float(np.mean(at[f"v(xk.{n})"])) for n in ("vlo", "vtest", "vstart")]}
        for node in ["v(xk.ckrx)", "v(xk.ckd)", "v(xk.ck0)", "v(xk.ck8)", "v(ckout)"]:
            widths[node] = width(time, at[node], vdd, period, cycles)
        found.append((td, widths))
    if bias_at:
        ac = raw.last(folder / "line_ac.raw")
        tau = bias_pole(np.real(np.asarray(ac.time)), ac["v(xk.xvcdl.vbp)"])
        print(f"line: bias pole at {bias_at[1]:.3f} V (band {bias_at[0]}), AC vctrl to vbp: {tau * 1e9:.2f} ns")
        print(f"bias_tau_ns = {tau * 1e9:.4f}")
        return found, tau, options, minutes
    return found, None, options, minutes


def skips_a_cycle(rises, start, stop, period):
    """Whether a tap lost pulses on the way, whatever the stages read: 1.5 T or more without a
    rise anywhere in [start, stop], its ends included (band 3 at 0.6 V, ff_cold 800 MHz: ck8's
    last rise 2.2 ns before the run's end). Rises are not counted against ck0's: ck8's last one
    can land just past the run's end (band 0 at 0.6 V there, by 4 ps)."""
    marks = np.concatenate([[start], wave.window(rises, start, stop), [stop]])
    return bool(np.any(np.diff(marks) >= 1.5 * period))


def width(time, volts, vdd, period, cycles):
    """High width over the last three cycles, None where the node is static."""
    try:
        return wave.duty(wave.edges(time, volts, vdd / 2), wave.edges(time, volts, vdd / 2, rising=False),
                         (cycles - 3) * period, cycles * period) / 100 * period
    except wave.MeasureError:
        return None


def trim_deck(folder, fin, duty, points):
    """ckd's width at each (pol, code) in a deck of rx, dcc, dcc_ref and the line."""
    vdd = float(deck.env("SIGNOFF_VDD"))
    points = [(TRIM_BAND, TRIM_V, pol, code, TRIM_CYCLES) for pol, code in points]
    plots, _, minutes = held_points(folder, "trim", fin, duty, points, "v(xk.ckd)",
                                    drop=TRIM_DROP, step=TRIM_STEP)
    return [width(time, at["v(xk.ckd)"], vdd, 1 / fin, cycles) for time, at, cycles in plots], minutes


def bias_pole(freq, h):
    """Time constant of vbp's response to vctrl, 1 / (2 pi f_3dB), f_3dB where |H| falls 3 dB
    below its low-frequency value (log-log between the points either side)."""
    freq, mag = np.real(np.asarray(freq, complex)), np.abs(np.asarray(h, complex))
    if freq.size < 5 or freq.shape != mag.shape or not np.isfinite(mag).all() or not (freq > 0).all():
        raise wave.MeasureError("line: no AC response on vbp to read")
    if not mag[0] > 0 or abs(mag[1] / mag[0] - 1) > 0.01:
        raise wave.MeasureError(f"line: vbp's response is not flat at {freq[0]:.3g} Hz")
    level = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < level)[0]
    if not len(below):
        raise wave.MeasureError(f"line: vbp's response holds to {freq[-1]:.3g} Hz")
    k = below[0]
    f3 = math.exp(np.interp(math.log(level), [math.log(mag[k]), math.log(mag[k - 1])],
                            [math.log(freq[k]), math.log(freq[k - 1])]))
    return 1 / (2 * math.pi * f3)


def line_and_dcc(folder, fin, duty):
    # the bench's own input duty at code 0: at 50 % the ss_hot path (+22 %) leaves ckout no low phase
    grid = [(REF_BAND, v, 0, 0, settle_cycles(fin)) for v in REF_V]
    grid += [(band, v, 0, 0, settle_cycles(fin)) for band in range(4) if band != REF_BAND for v in BAND_V]
    # dcc_dw: ck0 at code 0 on the trims' cycles, of the grid's band 1, 1.35 V run
    code0 = (TRIM_BAND, TRIM_V, 0, 0, TRIM_CYCLES)
    found, bias_tau, options, minutes = line_deck(folder, fin, duty, grid + [code0], bias_at=(REF_BAND, BIAS_V))
    base = found.pop()[1]
    ckd, more = trim_deck(folder, fin, duty, TRIM_POINTS)
    minutes += more
    ladder = found[0][1]["ladder"]
    print(f"ladder: vlo {ladder[0]:.3f} V, vtest {ladder[1]:.3f} V, vstart {ladder[2]:.3f} V")
    measured = {(band, v): t for (band, v, *_), (t, _) in zip(grid, found)}
    for band in range(4):
        print(f"line band {band}: " + ", ".join(f"{v:.2f} V {t * 1e12:.0f} ps" for (b, v), t in measured.items() if b == band))
    passing = [w for t, w in found if math.isfinite(t) and w["v(ckout)"] is not None and math.isfinite(w["skew"])]
    if not passing:
        raise wave.MeasureError("the line passed the clock at no point of the grid")
    median = lambda a, b: float(np.median([w[b] - w[a] for w in passing]))
    trimmed = dict(zip(TRIM_POINTS, ckd))
    if trimmed[(0, 0)] is None or base["v(xk.ck0)"] is None:
        raise wave.MeasureError("the corrector at code 0 passed no clock")
    s = {0: [], 1: []}
    for (pol, code), w in trimmed.items():
        if w is None:
            w = 0.0 if pol == 0 else 1 / fin   # slimmed or widened away
        s[pol].append((code, (w - trimmed[(0, 0)]) * (1 if pol else -1)))
    print("dcc s(code): " + "; ".join(f"pol {pol}: " + ", ".join(f"{c} {v * 1e12:.0f} ps" for c, v in s[pol]) for pol in s))
    # the pfd's buffers at the grid point nearest lock (their skew follows the taps' edges)
    near = min(((abs(t - 1 / fin), w["skew"]) for t, w in found if math.isfinite(t) and math.isfinite(w["skew"])))
    skews = [w["skew"] for w in passing]
    print(f"pfd buffers: fb path {near[1] * 1e12:.1f} ps later than ref nearest lock ({min(skews) * 1e12:.1f}..{max(skews) * 1e12:.1f} over the grid)")
    return dict(measured=measured, bias_tau=bias_tau, vlo=ladder[0], vtest=ladder[1], vstart=ladder[2],
                pfd_skew=float(near[1]), dcc_dw=base["v(xk.ck0)"] - duty / 100 / fin,
                line_dw=median("v(xk.ck0)", "v(xk.ck8)"), out_dw=median("v(xk.ck8)", "v(ckout)"), s=s, options=options), minutes


# ---- pfd and cp ----

def pump(folder, fin, v_gain=PUMP_V):
    """Pfd into cp with vctrl held at v_gain: Icp, the lag, the charge at zero error, the reset
    pulse; the cp's own capacitor. A second pfd and cp, vctrl free on its own capacitor: the
    gain with vctrl moving, as in the loop (it read within 1 % of the held one)."""
    period = 1 / fin
    head = [f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"', "vdd vdd 0 {vdd}",
            "xref vlo vtest vstart vdd 0 dcc_ref"]
    # static pumps in a deck of their own: in the transients they cost 3 of 5 pumps a step
    static = ["* khutap bench model: static pump currents; C_loop", *head,
              # A up on (I_up), B up and down on (I_up - I_dn); C off, for C_loop
              "vsw sv 0 0.8", "vma sv ca 0", "vmb sv cb 0",
              "xcpa vdd 0 0 vdd 0 0 vtest vstart ca vdd 0 cp",
              "xcpb vdd 0 vdd 0 0 0 vtest vstart cb vdd 0 cp",
              f"vcc ccs 0 {v_gain:.4f}", "rcc ccs cc 1g", "icc 0 cc dc 0 ac 1",
              "xcpc 0 vdd 0 vdd 0 0 vtest vstart cc vdd 0 cp",
              ".control", "set num_threads=1", "set filetype=binary",
              f"dc vsw {ICP_V[0]} {ICP_V[-1]} 0.1", "write pump_dc.raw i(vma) i(vmb) v(vstart)",
              "ac lin 3 50meg 150meg", "write pump_ac.raw v(cc)", ".endc", ".end"]
    path = folder / "pump_static.sp"
    path.write_text("\n".join(static) + "\n")
    minutes = deck.run(path, folder / "pump_static.log", folder / "pump_ac.raw")
    lines = ["* khutap bench model: pfd into cp, vctrl held and free", *head,
             f".param ph=0 vh={v_gain:.4f} per={period:.6e}"]
    # ref and fb as the line's taps drive them: a kit inverter from a 50 ohm source
    for name, delay in (("r", "0"), ("f", "ph")):
        lines += [f"v{name}s {name}s 0 pulse(0 {{vdd}} {{0.2n+{delay}}} {deck.EDGE:.3e} {deck.EDGE:.3e} {{per/2-{deck.EDGE:.3e}}} {{per}})",
                  f"r{name}s {name}s {name}1 50",
                  f"xp{name} {name}in {name}1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xn{name} {name}in {name}1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"cw{name} {name}in 0 8f",
                  f"xp{name}2 {name}in2 {name}1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xn{name}2 {name}in2 {name}1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"cw{name}2 {name}in2 0 8f"]
    lines += deck.control("start", [(0, 0), (2.2 * period, 1)])
    lines += deck.control("preset", [(0, 0)]) + deck.control("psel", [(0, 0)])
    lines += ["xpfd rin fin start up upb dn dnb vdd 0 pfd",
              "xcp up upb dn dnb preset psel vtest vstart vctrl vdd 0 cp",
              "vh hv 0 {vh}", "vhm hv vctrl 0",
              # free: 1 Mohm to vh sets the operating point and drains 1 % of the pump's charge
              "xpfd2 rin2 fin2 start up2 upb2 dn2 dnb2 vdd 0 pfd",
              "xcp2 up2 upb2 dn2 dnb2 preset psel vtest vstart vfree vdd 0 cp", "rfree hv vfree 1meg",
              ".options method=trap", ".control", "set num_threads=1", "set filetype=binary"]
    runs = [(v_gain, ph) for ph in PUMP_PH] + [(v, 0) for v in OFFSET_V if abs(v - v_gain) > 0.01]
    vdd = float(deck.env("SIGNOFF_VDD"))
    # alter, not alterparam and reset: a reset re-reads the kit's models
    for index, (volts, ph) in enumerate(runs):
        fb = [0, vdd, 0.2e-9 + ph * 1e-12, deck.EDGE, deck.EDGE, period / 2 - deck.EDGE, period]
        lines += ["alter @vfs[pulse] = [ " + " ".join(f"{x:.6e}" for x in fb) + " ]", f"alter vh dc = {volts:.4f}",
                  f"tran {period / 200:.4e} {PUMP_CYCLES * period:.6e}", f"write pump{index}.raw i(vhm) v(up) v(dn) v(vfree)"]
    lines += [".endc", ".end"]
    path = folder / "pump.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes += deck.run(path, folder / "pump.log", folder / "pump0.raw")

    dc = raw.last(folder / "pump_dc.raw")
    sweep = np.arange(ICP_V[0], ICP_V[-1] + 1e-6, 0.1)
    iup = -np.asarray(dc["i(vma)"], float)
    idn = np.asarray(dc["i(vmb)"], float) - np.asarray(dc["i(vma)"], float)
    sweep = sweep[:len(iup)]
    ac = raw.last(folder / "pump_ac.raw")
    freq = np.real(np.asarray(ac.time))
    c_loop = float(np.median(1 / (2 * np.pi * freq * np.abs(np.asarray(ac["v(cc)"])))))

    charges, pulse, moves = [], None, []
    for index, (volts, ph) in enumerate(runs):
        plot = raw.last(folder / f"pump{index}.raw")
        t, i = np.asarray(plot.time, float), -np.asarray(plot["i(vhm)"], float)
        # free vctrl, mid-cycle (clear of the pulses), over the last six cycles: V a cycle
        ks = np.arange(PUMP_CYCLES - 7, PUMP_CYCLES - 1)
        moves.append(float(np.polyfit(ks, np.interp((ks + 0.7) * period, t, np.asarray(plot["v(vfree)"], float)), 1)[0]))
        per_cycle = []
        for k in range(PUMP_CYCLES - 1):
            inside = (t >= k * period + 0.1e-9) & (t <= (k + 1) * period + 0.1e-9)
            per_cycle.append(float(np.trapezoid(i[inside], t[inside])))
        charges.append(per_cycle)
        if ph == 0 and volts == v_gain:
            ups, upf = wave.edges(t, plot["v(up)"], vdd / 2), wave.edges(t, plot["v(up)"], vdd / 2, rising=False)
            late = ups[ups > (PUMP_CYCLES - 4) * period]
            if not len(late):
                raise wave.MeasureError("no up pulse at zero phase error")
            pulse = float(np.median([upf[upf > u][0] - u for u in late if (upf > u).any()]))
    charges = np.array(charges)
    settled = charges[:, -2]
    offsets = sorted([(v, settled[k]) for k, (v, ph) in enumerate(runs) if ph == 0])
    zero = PUMP_PH.index(0)
    widths = [ph for ph in PUMP_PH if ph > 0]
    held = [(settled[PUMP_PH.index(ph)] - settled[PUMP_PH.index(-ph)]) / (2 * ph * 1e-12) for ph in widths]
    slopes = [c_loop * (moves[PUMP_PH.index(ph)] - moves[PUMP_PH.index(-ph)]) / (2 * ph * 1e-12) for ph in widths]
    gain = slopes[-1]
    i_ref = float(np.interp(v_gain, sweep, 0.5 * (iup + idn)))
    # lagging share: the free gain over the static current; its time constant from the decay
    # of the held charge after start's first (fb-first, near-whole-cycle) dn pulse
    mem_gain = max(gain / i_ref - 1, 0.0)
    mem_by_width = [max(g / i_ref - 1, 0.0) for g in slopes]
    kick = int(np.argmin(charges[zero]))
    tail = charges[zero, kick + 1:-1] - settled[zero]
    ends = np.nonzero(np.sign(tail) != np.sign(tail[0]))[0] if len(tail) else []
    tail = tail[:ends[0]] if len(ends) else tail
    centre = float(np.sum(np.arange(1, len(tail) + 1) * tail) / np.sum(tail)) if len(tail) else 2.0
    ratio = 1 - 1 / max(centre, 1.05)      # centroid of (1 - r) r^(k-1) is 1 / (1 - r)
    mem_tau = -period / math.log(min(max(ratio, 0.05), 0.95))
    print(f"pump: Icp up {np.interp(v_gain, sweep, iup) * 1e6:.1f} uA, down {np.interp(v_gain, sweep, idn) * 1e6:.1f} uA at {v_gain:.3f} V; "
          f"gain {gain * 1e6:.1f} uA ({gain * 1e3:.4f} fC/ps); charge at zero error " + ", ".join(f"{q * 1e15:.2f}" for _, q in offsets) + f" fC at " + ", ".join(f"{v}" for v, _ in offsets) + f" V; "
          f"reset pulse {pulse * 1e12:.0f} ps; C_loop {c_loop * 1e12:.3f} pF; lag {mem_gain:.2f} Icp, {mem_tau * 1e9:.2f} ns; "
          "gain by error, free (held) " + ", ".join(f"{w} ps {g * 1e6:.1f} ({h * 1e6:.1f}) uA" for w, g, h in zip(widths, slopes, held)))
    vstart = float(np.mean(dc["v(vstart)"]))
    icp_v = [v for v in ICP_V if v < vstart - 0.05] + [round(vstart, 4)]   # 0.35 V..vstart
    scale = np.interp(icp_v, sweep, 0.5 * (iup + idn)) / i_ref
    return dict(icp_up=float(np.interp(v_gain, sweep, iup)), icp_dn=float(np.interp(v_gain, sweep, idn)),
                icp_vgrid=icp_v, icp_scale=[float(x) for x in scale], q_off=float(settled[zero]), q_off_vgrid=[v for v, _ in offsets], q_off_v=[float(q) for _, q in offsets],
                mem_gain=float(mem_gain), mem_wgrid=[w * 1e-12 for w in widths], mem_gain_w=[float(g) for g in mem_by_width],
                mem_tau=float(mem_tau), c_loop=c_loop, t_rst=pulse), minutes


def node_cap(freq, v_ac, c_ref=None):
    """C(f) = Im(Y) / w of a node driven by 1 A AC: (C at each f, its median over f, the largest
    deviation in % from c_ref, or from that median where c_ref is None)."""
    freq, v_ac = np.asarray(freq, float), np.asarray(v_ac, complex)
    if freq.size < 3 or freq.shape != v_ac.shape or not np.all(np.isfinite(v_ac)) or np.any(v_ac == 0):
        raise wave.MeasureError("vctrl: no AC response to read")
    c = np.imag(1 / v_ac) / (2 * np.pi * freq)
    mid = float(np.median(c))
    ref = mid if c_ref is None else c_ref
    if not (mid > 0 and ref > 0):
        raise wave.MeasureError("vctrl: no capacitance on the node")
    return c, mid, float(100 * np.max(np.abs(c / ref - 1)))


def vctrl_cap(folder, fin, band, volts=CAP_V, options=None):
    """Capacitance of vctrl in the loop's own netlist (the pump's capacitor, the line's and the
    interpolator's V-to-I gates, the window comparator's gate), pump off, at each vctrl in volts,
    from CAP_HZ[0] to CAP_HZ[1], against C_loop, a second cp alone (its own capacitor) in the
    same run: one capacitor on the node if it holds within a few % of C_loop over the span.
    options: the line deck's op reading, where it ran first (this deck holds every block of it)."""
    text, instances = deck.metered_top()
    top = folder / "top_cap.spice"
    top.write_text(text)
    lines = ["* khutap bench model: capacitance on vctrl, every block on it; a cp alone beside",
             *deck.header_lines(top), *deck.instance(deck.ports_of_top(), instances),
             "vck ckin 0 0", f"vcc ccs 0 dc {volts[0]:.4f}", "rcc ccs vctrl 1g", "icc 0 vctrl dc 0 ac 1",
             # preset off: its pass gates shorted to the node they would drive
             "xcpc 0 vdd 0 vdd 0 0 cc cc cc vdd vss cp", "rcc2 ccs cc 1g", "icc2 0 cc dc 0 ac 1"]
    lines += deck.controls(1 / fin, band, {})
    control = [[f"alter vcc dc = {v:.4f}", f"ac dec 4 {CAP_HZ[0]:.3e} {CAP_HZ[1]:.3e}", f"write cap{index}.raw v(vctrl) v(cc)"]
               for index, v in enumerate(volts)]
    minutes = 0.0
    if options is None:
        options, minutes = first_run(folder, "cap", lines, control[0], folder / "cap0.raw")
        control = control[1:]
    if control:
        # alter, not alterparam and reset: a reset re-reads the kit's models
        lines += options + [".control", "set num_threads=1", "set filetype=binary", *[line for point in control for line in point],
                            ".endc", ".end"]
        path = folder / "cap.sp"
        path.write_text("\n".join(lines) + "\n")
        minutes += deck.run(path, folder / "cap.log", folder / f"cap{len(volts) - 1}.raw")
    c_v, devs = [], []
    for index, v in enumerate(volts):
        ac = raw.last(folder / f"cap{index}.raw")
        freq = np.real(np.asarray(ac.time))
        if freq.size < 3 or freq.min() > 1.01 * CAP_HZ[0] or freq.max() < 0.99 * CAP_HZ[1]:
            raise wave.MeasureError(f"vctrl: AC run at {v} V spans {freq.min():.3g}..{freq.max():.3g} Hz only")
        _, c_loop, _ = node_cap(freq, ac["v(cc)"])
        c, c_node, dev = node_cap(freq, ac["v(vctrl)"], c_loop)
        print(f"vctrl {v} V (band {band}): " + ", ".join(f"{x * 1e12:.3f}" for x in c) + f" pF, {freq[0]:.0f}..{freq[-1]:.3g} Hz")
        print(f"vctrl_cap_pf = {c.min() * 1e12:.4f}")
        print(f"vctrl_cap_pf = {c.max() * 1e12:.4f}")
        print(f"c_loop_pf = {c_loop * 1e12:.4f}")
        c_v.append(c_node)
        devs.append(dev)
    print(f"vctrl_cap_dev_pct = {max(devs):.3f}")
    return dict(c_vgrid=list(volts), c_v=c_v), minutes


# ---- tapsamp's fine window ----

def window(folder, fin):
    """qe and ql against ck8's edge, as benches/tapsamp.sp reads them: taps from 50 ohm through
    a tap inverter, ck8 sliding WIN_STEP a cycle; the error where qe falls and where ql falls."""
    period = 1 / fin
    lines = ["* khutap bench model: tapsamp's fine window",
             f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"',
             "vdd vdd 0 {vdd}",
             ".subckt wdrv a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             ".ends wdrv",
             ".subckt wlgc a vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88",
             "c1 a vss 5f", ".ends wlgc"]
    width = period / 2 - deck.EDGE
    for k in range(9):
        # source k falls at t0 + k T/8, so tap k rises then; ck8's period is T + WIN_STEP
        if k < 8:
            at, per = WIN_T0 + k * period / 8, period
        else:
            at, per = WIN_T0 + WIN_FROM, period + WIN_STEP
        lines += [f"vs{k} s{k} 0 pulse({{vdd}} 0 {at:.6e} {deck.EDGE:.3e} {deck.EDGE:.3e} {width:.6e} {per:.6e})",
                  f"rs{k} s{k} g{k} 50", f"xd{k} g{k} ck{k} vdd 0 wdrv", f"cw{k} ck{k} 0 8f"]
    lines += ["xts ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdd 0 tapsamp"]
    lines += [f"xl{k} {n} vdd 0 wlgc" for k, n in enumerate([f"q{j}" for j in range(1, 9)] + ["qe", "ql"])]
    lines += [".options klu method=trap", ".control", "set num_threads=1", "set filetype=binary",
              f"tran {period / 250:.4e} {WIN_T0 + WIN_CYCLES * period:.6e} 0 {period / 250:.4e} uic", "write win.raw v(ck0) v(ck8) v(qe) v(ql)", ".endc", ".end"]
    path = folder / "win.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "win.log", folder / "win.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
    plot = raw.last(folder / "win.raw")
    t = np.asarray(plot.time, float)
    ck0, ck8 = wave.edges(t, plot["v(ck0)"], vdd / 2), wave.edges(t, plot["v(ck8)"], vdd / 2)

    def turn(node):
        falls = wave.edges(t, plot[node], vdd / 2, rising=False)
        falls = falls[falls > 2e-9]
        if not len(falls):
            raise wave.MeasureError(f"tapsamp: {node} never fell over the window sweep")
        # the cycle whose sample flipped it, counted as benches/tapsamp.sp counts it
        after = WIN_T0 + math.floor((falls[0] - WIN_T0) / period) * period - 300e-12
        a, b = ck0[ck0 > after], ck8[ck8 > after]
        if not len(a) or not len(b):
            raise wave.MeasureError(f"tapsamp: no tap edges after {node} fell")
        return abs(b[0] - a[0])
    early, late = turn("v(qe)"), turn("v(ql)")
    print(f"tapsamp: fine window {early * 1e12:.1f} ps early, {late * 1e12:.1f} ps late")
    return dict(window=float(early), window_late=float(late)), minutes


# ---- duty detector ----

def detector(folder, fin):
    """rx into obuf into dutydet, at two input duties about 50 %: the filters' zero and their
    two poles. Reads the filter outputs inside the block."""
    period = 1 / fin
    lines = ["* khutap bench model: duty detector behind the output buffer",
             f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"',
             ".param dt=50", "vdd vdd 0 {vdd}",
             f"vck cks 0 pulse(0 {{vdd}} 0 {deck.EDGE:.3e} {deck.EDGE:.3e} {{dt/100*{period:.6e}-{deck.EDGE:.3e}}} {period:.6e})",
             "rck cks ckin 50",
             "xrx ckin ckrx vdd 0 rx", "xob ckrx out outb vdd 0 obuf", "cl out 0 250f",
             "xdd out outb vc vlo vst wsel strobe ddec vdec vdd 0 dutydet",
             "vvc vc 0 0.8", "xref vlo vtest vst vdd 0 dcc_ref"]
    lines += deck.control("wsel", [(0, 0)])
    lines += deck.control("strobe", [(0, 0), ((DET_NS - 6) * 1e-9, 1), ((DET_NS - 3) * 1e-9, 0)])
    lines += [".options klu method=trap", ".control", "set num_threads=1", "set filetype=binary"]
    vdd = float(deck.env("SIGNOFF_VDD"))
    for index, d in enumerate(DET_DUTY):
        ck = [0, vdd, 0, deck.EDGE, deck.EDGE, d / 100 * period - deck.EDGE, period]
        lines += [deck.alter_pulse("vck", ck),
                  f"tran {period / 50:.4e} {DET_NS * 1e-9:.4e}", f"write det{index}.raw v(out) v(xdd.fo) v(xdd.fob) v(ddec)"]
    lines += [".endc", ".end"]
    path = folder / "det.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "det.log", folder / "det0.raw")
    duty, diff, decided, fit = [], [], [], None
    for index in range(len(DET_DUTY)):
        plot = raw.last(folder / f"det{index}.raw")
        t = np.asarray(plot.time, float)
        late = (t > (DET_NS - 16) * 1e-9) & (t < (DET_NS - 6) * 1e-9)
        out = plot["v(out)"]
        duty.append(wave.duty(wave.edges(t, out, vdd / 2), wave.edges(t, out, vdd / 2, rising=False),
                              (DET_NS - 40) * 1e-9, (DET_NS - 6) * 1e-9))
        diff.append(float(np.mean(np.asarray(plot["v(xdd.fo)"])[late] - np.asarray(plot["v(xdd.fob)"])[late])))
        decided.append(int(plot["v(ddec)"][-1] > vdd / 2))
        if index == 0:
            fit = poles(t, np.asarray(plot["v(xdd.fo)"], float), period)
    zero = duty[0] + (0 - diff[0]) * (duty[1] - duty[0]) / (diff[1] - diff[0])
    print(f"detector: out duty {duty[0]:.2f} / {duty[1]:.2f} %, filter difference {diff[0] * 1e3:.2f} / {diff[1] * 1e3:.2f} mV, "
          f"ddec {decided[0]} / {decided[1]}; zero at {zero:.2f} %; poles {fit[0] * 1e9:.1f}, {fit[1] * 1e9:.1f} ns")
    if decided != [0, 1]:
        print(f"note: the detector decided {decided} at {duty[0]:.1f} / {duty[1]:.1f} % duty")
    return dict(det_offset=float(zero - 50), det_tau1=fit[0], det_tau2=fit[1]), minutes


def poles(t, y, period):
    """Two time constants of the filter's rise from 0, on its cycle means."""
    from scipy.optimize import curve_fit
    edges = np.arange(0, t[-1], period)
    means = np.array([np.mean(y[(t >= a) & (t < a + period)]) for a in edges[:-1]])
    centre = edges[:-1] + period / 2

    def rise(x, final, t1, t2):
        if abs(t1 - t2) < 1e-12:
            t2 = t1 * 1.001
        return final * (1 - (t1 * np.exp(-x / t1) - t2 * np.exp(-x / t2)) / (t1 - t2))
    (final, t1, t2), _ = curve_fit(rise, centre, means, p0=(means[-1], 16e-9, 6e-9), maxfev=5000)
    return max(abs(t1), abs(t2)), min(abs(t1), abs(t2))


def fill(measured, fin, line_dw):
    """Td(vctrl, band) on [0, REF_V, 1.6 V]: the reference band's curve, each other band its
    ratio to it (the band caps scale the load), linear in vctrl between that band's points and
    flat past them. A point where the clock was lost takes its value from its neighbours; the
    pulse-loss factor k_loss (narrowest phase over stage delay) lies between the grid's lost
    and passed points. Below 0.35 V Td is flat (the floor current); above 1.35 V the speed is
    extrapolated to 1.6 V."""
    ref = [measured[(REF_BAND, v)] for v in REF_V]
    known = [(v, 1 / t) for v, t in zip(REF_V, ref) if math.isfinite(t)]
    if len(known) < 2:
        raise wave.MeasureError(f"band {REF_BAND} passed the clock at fewer than two points")
    for i, v in enumerate(REF_V):
        if not math.isfinite(ref[i]):
            near = sorted(known, key=lambda k: abs(k[0] - v))[:2]
            slope = (near[1][1] - near[0][1]) / (near[1][0] - near[0][0])
            speed = near[0][1] + slope * (v - near[0][0])
            ref[i] = 1 / speed if speed > 0 else math.inf
            print(f"note: band {REF_BAND} at {v} V passed no clock at 50 % duty; Td {ref[i] * 1e12:.0f} ps from its neighbours")
    ref_at = lambda v: float(np.interp(v, REF_V, ref))
    ratios = {}
    for band in range(4):
        if band == REF_BAND:
            continue
        pts = [(v, measured[(band, v)] / ref_at(v)) for v in BAND_V if math.isfinite(measured[(band, v)])]
        ratios[band] = pts
    for band in range(4):
        if band != REF_BAND and not ratios[band]:
            # no point passed: one geometric band step beyond its neighbour
            nb = band - 1 if band > REF_BAND else band + 1
            step = ratios[nb][-1][1] if nb != REF_BAND else 1.0
            ratios[band] = [(BAND_V[-1], step * (1.45 if band > REF_BAND else 1 / 1.45))]
            print(f"note: band {band} passed no clock at any point; a 1.45x step from band {nb}")
    def td_at(band, v):
        if band == REF_BAND:
            return ref_at(v)
        pts = ratios[band]
        return ref_at(v) * float(np.interp(v, [p[0] for p in pts], [p[1] for p in pts]))
    period = 1 / fin
    narrow = period / 2 - abs(line_dw)
    passed, failed = [], []
    for (band, v), t in measured.items():
        (passed if math.isfinite(t) else failed).append(narrow / (td_at(band, v) / 8))
    k_loss = Params.nominal().k_loss
    if passed and failed:
        k_loss = max(failed)               # the largest ratio at which the grid lost the clock
        if max(failed) > min(passed):
            print(f"note: pulse loss is not one ratio of phase to stage delay here ({max(failed):.2f} lost, {min(passed):.2f} passed)")
    elif passed:
        k_loss = min(k_loss, 0.9 * min(passed))
    print(f"line: pulse lost below {k_loss:.2f} stage delays of narrowest phase")
    vgrid = [0.0, *REF_V, 1.6]
    td = []
    for band in range(4):
        row = [td_at(band, v) for v in REF_V]
        speed = [1 / t for t in row]
        top = speed[-1] + (speed[-1] - speed[-2]) / (REF_V[-1] - REF_V[-2]) * (1.6 - REF_V[-1])
        td.append([row[0], *row, 1 / top if top > 0 else row[-1]])
    return vgrid, td, k_loss


def measure(folder, fin_hz, duty_pct):
    """Params at $SIGNOFF_CORNER from this bench's own block runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line, m1 = line_and_dcc(folder, fin_hz, duty_pct)
    cp, m2 = pump(folder, fin_hz)
    det, m3 = detector(folder, fin_hz)
    node, m4 = vctrl_cap(folder, fin_hz, REF_BAND, options=line["options"])
    win, m5 = window(folder, fin_hz)
    print(f"model_block_minutes = {m1 + m2 + m3 + m4 + m5:.2f}")
    vdd = float(deck.env("SIGNOFF_VDD"))
    nominal = Params.nominal()
    vgrid, td, k_loss = fill(line["measured"], fin_hz, line["line_dw"])
    s = line["s"]
    codes = sorted({c for pol in s for c, _ in s[pol]} | {0, 255})
    return Params(
        corner=deck.env("SIGNOFF_CORNER", "unknown"), vdd=vdd,
        vgrid=vgrid, td=td,
        codes=codes,
        s_pol0=[float(np.interp(c, *zip(*sorted(s[0])))) for c in codes],
        s_pol1=[float(np.interp(c, *zip(*sorted(s[1])))) for c in codes],
        dcc_dw=line["dcc_dw"], line_dw=line["line_dw"], out_dw=line["out_dw"], pfd_skew=line["pfd_skew"], k_loss=k_loss,
        **cp, **det, **win, **node,
        # not measured here: hand-set from doc/notes (tt)
        bias_tau=line["bias_tau"], vlo=line["vlo"], vtest=line["vtest"], vstart=line["vstart"],
        jitter=nominal.jitter, w_min=nominal.w_min, t_blind=nominal.t_blind, r_preset=nominal.r_preset,
        aperture=nominal.aperture)


PATH_APART = 0.03     # V: the loop's curve points this close to a path point are left out


def measure_for_loop(folder, fin_hz, duty_pct, band, curve, vtest, v0, vlock):
    """Params for the loop bench's step, at its corner: the line from the loop bench's own curve
    of the kept band, with points added on the step's path (v0 to vlock, where the loop spends
    its cycles); the pfd's buffers at vlock, the bias pole by AC at vlock; vlo and vstart from
    the ladder; the pump and vctrl's capacitance at vlock; tapsamp's fine window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / fin_hz
    vlock = min(max(vlock, ICP_V[0] + 0.05), ICP_V[-1] - 0.15)
    # the 4-point curve puts vlock high where it bends: a point below it brackets the lock
    path = [v0, 0.5 * (v0 + vlock), vlock, vlock - 0.08]
    points = [(band, v, 0, 0, settle_cycles(fin_hz)) for v in path]
    found, bias_tau, _, m1 = line_deck(folder, fin_hz, LINE_DUTY, points, bias_at=(band, vlock))
    vlo, _, vstart = found[0][1]["ladder"]
    print(f"ladder: vlo {vlo:.3f} V, vstart {vstart:.3f} V")
    skew = found[2][1]["skew"]
    if not math.isfinite(skew):
        raise wave.MeasureError("no pfd input edges at the lock point")
    added = [(v, td) for v, (td, _) in zip(path, found) if math.isfinite(td)]
    print("line band %d on the path: " % band + ", ".join(f"{v:.3f} V {td * 1e12:.0f} ps" for v, td in added))
    cp, m2 = pump(folder, fin_hz, v_gain=vlock)
    node, m3 = vctrl_cap(folder, fin_hz, band, [round(vlock, 3)])
    win, m4 = window(folder, fin_hz)
    print(f"model_block_minutes = {m1 + m2 + m3 + m4:.2f}")
    # the two decks differ by ~1 %: a curve point beside a path point (0.701 by 0.691 V) read
    # the delay rising with vctrl on the extracted line, so the path point stands alone there
    known = {round(v, 4): td for v, td in curve
             if math.isfinite(td) and all(abs(v - u) >= PATH_APART for u, _ in added)}
    known.update({round(v, 4): td for v, td in added})
    grid = sorted(known)
    td = [[math.inf] * len(grid) for _ in range(4)]   # other bands: not measured, not used
    td[band] = [known[v] for v in grid]
    nominal = Params.nominal()
    return Params(
        corner=deck.env("SIGNOFF_CORNER", "unknown"), vdd=float(deck.env("SIGNOFF_VDD")),
        vgrid=grid, td=td, bias_tau=bias_tau, pfd_skew=float(skew),
        vtest=vtest, **node, **cp, **win,
        # the loop runs trimmed: 50 % at ck0; the rest is not used by the step
        dcc_dw=(0.5 - duty_pct / 100) * period,
        codes=nominal.codes, s_pol0=nominal.s_pol0, s_pol1=nominal.s_pol1, line_dw=nominal.line_dw,
        out_dw=nominal.out_dw, k_loss=nominal.k_loss, vlo=vlo, vstart=vstart,
        jitter=nominal.jitter, w_min=nominal.w_min, t_blind=nominal.t_blind, r_preset=nominal.r_preset,
        aperture=nominal.aperture), m1 + m2 + m3 + m4


def main():
    folder = Path(deck.env("SIGNOFF_DIR")).resolve()
    fin = float(deck.env("SIGNOFF_FIN_MHZ", "800")) * 1e6
    duty = float(deck.env("SIGNOFF_DUTY_IN", "40"))
    params = measure(folder, fin, duty)
    (folder / "params.json").write_text(json.dumps(params.as_dict(), indent=1))
    for name, value in params.as_dict().items():
        if isinstance(value, float):
            print(f"param_{name} = {value:.6g}")
    figures = model.figures(params, fin, duty)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimError, raw.RawError, wave.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
