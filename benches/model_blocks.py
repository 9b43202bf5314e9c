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
STEP_V = (0.85, 0.75)                      # vctrl step for the line's bias pole
STEP_NS = 8
TRIM_CYCLES = 5                            # from the operating point: no bias to follow
TRIM_BAND, TRIM_V = 1, 1.35                # line fast, so it passes every width
PUMP_V = 0.8                               # vctrl held for the pump's gain
PUMP_PH = [-40, -15, 0, 15, 40]            # ps, t(fb) - t(ref); the gain is not one slope
OFFSET_V = [0.5, 0.8, 1.1]                 # vctrl for the charge at zero error
PUMP_CYCLES = 26
ICP_V = [0.35, 0.55, 0.75, 0.95, 1.15, 1.35, 1.45]
DET_DUTY = [48.0, 52.0]
DET_NS = 160                               # 10 filter time constants
WIN_STEP = 1.5e-12                         # ck8 against ck0, a cycle, from WIN_FROM
WIN_FROM = -45e-12
WIN_CYCLES = 68                            # -45..+55 ps
WIN_T0 = 200e-12
CAP_V = [0.5, 0.8, 1.1]                    # vctrl for the loop node's capacitance
CAP_HZ = (1e4, 1e8)                        # either side of the dutydet input's 100 k, 1 pF


def settle_cycles(fin):
    """A line point from its own operating point is read in its cycle after 6 ns (within 0.3 %
    of its value at 9 ns, tt, band 0 at 0.35 V), and in its third cycle at the earliest."""
    return max(3, math.ceil(6e-9 * fin)) + 2


# ---- line, dcc, interp, obuf: the loop's own netlist with vctrl held ----

def line_deck(folder, fin, duties, points, steps=None):
    """One transient a point (band, vctrl, pol, code, cycles), each from its own operating point;
    steps: point index -> (vctrl after, cycle of the step)."""
    steps = steps or {}
    period = 1 / fin
    text, instances = deck.metered_top(drop=("xcp", "xdiv8", "xdutydet"))
    top = folder / "top_line.spice"
    top.write_text(text)
    lines = ["* khutap bench model: line, corrector, interpolator, buffer at held vctrl",
             *deck.header_lines(top), *deck.instance(deck.ports_of_top(), instances)]
    lines += [f"vck ckin_src 0 pulse(0 {{vdd}} 0 {deck.EDGE:.3e} {deck.EDGE:.3e} {{dt/100*{period:.6e}-{deck.EDGE:.3e}}} {period:.6e})",
              "rck ckin_src ckin 50"]
    params = {"vc": 1.0, "vc2": 1.0, "ts": 1.0, "pl": 0, "dt": 50, **{f"b{k}": 0 for k in range(3)}, **{f"c{k}": 0 for k in range(8)}}
    for pin, name in [("pol", "pl")] + [(f"t{k}", f"c{k}") for k in range(8)] + [(f"bt{k}", f"b{k}") for k in range(3)]:
        lines += [f"vc_{pin} {pin}_drv 0 {{{name}*vdd}}", f"rc_{pin} {pin}_drv {pin} {deck.CONTROL_R}"]
    for pin in [f"s{k}" for k in range(6)] + ["preset", "psel", "start", "wsel", "strobe"]:
        lines += deck.control(pin, [(0, 0)])
    lines += deck.control("rst_n", [(0, 0)])
    lines += [".param " + " ".join(f"{k}={v}" for k, v in params.items()), "vvc vctrl 0 pwl(0 {vc} {ts} {vc} {ts+100p} {vc2})",
              ".options klu method=trap", ".control", "set num_threads=1", "set filetype=binary",
              deck.OPTRAN]
    saves = " ".join([f"v(xk.ck{k})" for k in range(9)] + ["v(xk.ckd)", "v(xk.ckrx)", "v(ckout)", "v(xk.xpfd.refi)", "v(xk.xpfd.fbi)",
                                                        "v(xk.vlo)", "v(xk.vtest)", "v(xk.vstart)"])
    sets, runs = [], []
    for index, (band, volts, pol, code, cycles) in enumerate(points):
        step = steps.get(index, (volts, cycles + 1))
        sets.append({"vc": volts, "vc2": step[0], "ts": f"{step[1] * period:.6e}", "dt": duties[index], "pl": pol,
                     **deck.band_params(band), **{f"c{k}": (code >> k) & 1 for k in range(8)}})
        runs.append(f"tran {period / 50:.4e} {cycles * period:.6e}")
    lines += deck.points(sets, runs, "line", saves)
    lines += [".endc", ".end"]
    path = folder / "line.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "line.log", folder / "line0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
    found = []
    for index, (*_, cycles) in enumerate(points):
        plot = raw.last(folder / f"line{index}.raw")
        rise = lambda node: wave.edges(plot.time, plot[node], vdd / 2)
        fall = lambda node: wave.edges(plot.time, plot[node], vdd / 2, rising=False)
        start, stop = (cycles - 3) * period, cycles * period
        taps = [rise(f"v(xk.ck{k})") for k in range(9)]
        try:
            td = sum(wave.stage_delays(taps, (cycles - 2) * period, (cycles - 0.9) * period))
        except wave.MeasureError:
            td = math.inf                  # the clock did not get through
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
        widths = {"skew": skew, "ladder": [float(np.mean(plot[f"v(xk.{n})"])) for n in ("vlo", "vtest", "vstart")]}
        if index in steps:
            widths["per_cycle"] = []
            for k in range(cycles - 1):
                try:
                    widths["per_cycle"].append(sum(wave.stage_delays(taps, k * period, (k + 1.1) * period)))
                except wave.MeasureError:
                    widths["per_cycle"].append(math.nan)
        for node in ["v(xk.ckrx)", "v(xk.ckd)", "v(xk.ck0)", "v(xk.ck8)", "v(ckout)"]:
            try:
                widths[node] = wave.duty(rise(node), fall(node), start, stop) / 100 * period
            except wave.MeasureError:
                widths[node] = None
        found.append((td, widths))
    return found, minutes


def line_and_dcc(folder, fin, duty):
    # the bench's own input duty at code 0: at 50 % the ss_hot path (+22 %) leaves ckout no low phase
    grid = [(REF_BAND, v, 0, 0, settle_cycles(fin)) for v in REF_V]
    grid += [(band, v, 0, 0, settle_cycles(fin)) for band in range(4) if band != REF_BAND for v in BAND_V]
    trims = [(TRIM_BAND, TRIM_V, pol, code, TRIM_CYCLES) for pol, code in TRIM_POINTS]
    at = settle_cycles(fin) - 1
    stepped = [(REF_BAND, STEP_V[0], 0, 0, at + max(6, math.ceil(STEP_NS * 1e-9 * fin)) + 1)]
    everything = grid + trims + stepped
    found, minutes = line_deck(folder, fin, [duty] * len(everything), everything,
                               steps={len(everything) - 1: (STEP_V[1], at)})
    bias_tau = pole(found[-1][1]["per_cycle"], at, 1 / fin)
    ladder = found[0][1]["ladder"]
    print(f"ladder: vlo {ladder[0]:.3f} V, vtest {ladder[1]:.3f} V, vstart {ladder[2]:.3f} V")
    measured = {(band, v): t for (band, v, *_), (t, _) in zip(grid, found)}
    for band in range(4):
        print(f"line band {band}: " + ", ".join(f"{v:.2f} V {t * 1e12:.0f} ps" for (b, v), t in measured.items() if b == band))
    passing = [w for t, w in found[:len(grid)] if math.isfinite(t) and w["v(ckout)"] is not None and math.isfinite(w["skew"])]
    if not passing:
        raise wave.MeasureError("the line passed the clock at no point of the grid")
    median = lambda a, b: float(np.median([w[b] - w[a] for w in passing]))
    trimmed = dict(zip(TRIM_POINTS, [w for _, w in found[len(grid):len(grid) + len(trims)]]))
    base = trimmed[(0, 0)]
    if base["v(xk.ckd)"] is None or base["v(xk.ck0)"] is None:
        raise wave.MeasureError("the corrector at code 0 passed no clock")
    s = {0: [], 1: []}
    for (pol, code), widths in trimmed.items():
        w = widths["v(xk.ckd)"]
        if w is None:
            w = 0.0 if pol == 0 else 1 / fin   # slimmed or widened away
        s[pol].append((code, (w - base["v(xk.ckd)"]) * (1 if pol else -1)))
    print("dcc s(code): " + "; ".join(f"pol {pol}: " + ", ".join(f"{c} {v * 1e12:.0f} ps" for c, v in s[pol]) for pol in s))
    # the pfd's buffers at the grid point nearest lock (their skew follows the taps' edges)
    near = min(((abs(t - 1 / fin), w["skew"]) for t, w in found[:len(grid)] if math.isfinite(t) and math.isfinite(w["skew"])))
    skews = [w["skew"] for w in passing]
    print(f"pfd buffers: fb path {near[1] * 1e12:.1f} ps later than ref nearest lock ({min(skews) * 1e12:.1f}..{max(skews) * 1e12:.1f} over the grid)")
    return dict(measured=measured, bias_tau=bias_tau, vlo=ladder[0], vtest=ladder[1], vstart=ladder[2],
                pfd_skew=float(near[1]), dcc_dw=base["v(xk.ck0)"] - duty / 100 / fin,
                line_dw=median("v(xk.ck0)", "v(xk.ck8)"), out_dw=median("v(xk.ck8)", "v(ckout)"), s=s), minutes


def pole(per_cycle, at, period, step=STEP_V):
    """Time constant of the line's delay after a vctrl step at cycle `at`, from the ratio of
    its cycle-to-cycle changes (the final value need not be reached); the cycle the step
    meets part-way down the line is left out."""
    after = np.array(per_cycle[at + 1:], float)
    if len(after) < 5 or not np.isfinite(after).all():
        raise wave.MeasureError(f"the line's step response has gaps: {per_cycle}")
    moves = np.abs(np.diff(after))
    use = moves > 0.05 * moves.max()
    slope = np.polyfit(np.nonzero(use)[0], np.log(moves[use]), 1)[0] if use.sum() >= 2 else -5.0
    tau = -period / slope if slope < 0 else math.inf
    if not math.isfinite(tau):
        # cycle-to-cycle alternation hides the ratio: fit the approach itself
        from scipy.optimize import curve_fit
        k, ps, ns = np.arange(len(after)), after * 1e12, period * 1e9
        try:
            (_, _, tau), _ = curve_fit(lambda x, end, size, t: end - size * np.exp(-x * ns / t), k, ps,
                                       p0=(ps[-1], ps[-1] - ps[0], 5.0), bounds=([-np.inf, -np.inf, 0.1], [np.inf, np.inf, 100.0]))
            tau = tau * 1e-9 if tau < 99.0 else math.inf
        except (RuntimeError, ValueError):
            tau = math.inf
    print(f"line: delay after a {step[0]:.3f} -> {step[1]:.3f} V step " + ", ".join(f"{x * 1e12:.0f}" for x in after) +
          f" ps; pole {tau * 1e9:.2f} ns")
    if not math.isfinite(tau):
        raise wave.MeasureError("the line's delay does not settle after a vctrl step")
    return tau


# ---- pfd and cp ----

def pump(folder, fin, v_gain=PUMP_V):
    """Pfd into cp with vctrl held at v_gain: Icp, the lag, the charge at zero error, the reset
    pulse; the cp's own capacitor. A second pfd and cp, vctrl free on its own capacitor: the
    gain with vctrl moving, as in the loop (it read within 1 % of the held one)."""
    period = 1 / fin
    lines = ["* khutap bench model: pfd into cp, vctrl held; static currents; C_loop",
             f'.include "{deck.env("SIGNOFF_HEADER")}"', f'.include "{deck.env("SIGNOFF_NETLIST")}"',
             f".param ph=0 vh={v_gain:.4f} per={period:.6e}", "vdd vdd 0 {vdd}"]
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
    lines += ["vvt vtest 0 1.25", "vvs vstart 0 1.35",
              "xpfd rin fin start up upb dn dnb vdd 0 pfd",
              "xcp up upb dn dnb preset psel vtest vstart vctrl vdd 0 cp",
              "vh hv 0 {vh}", "vhm hv vctrl 0",
              # free: 1 Mohm to vh sets the operating point and drains 1 % of the pump's charge
              "xpfd2 rin2 fin2 start up2 upb2 dn2 dnb2 vdd 0 pfd",
              "xcp2 up2 upb2 dn2 dnb2 preset psel vtest vstart vfree vdd 0 cp", "rfree hv vfree 1meg",
              # static pumps: A up on (I_up), B up and down on (I_up - I_dn); C off, for C_loop
              "vsw sv 0 0.8", "vma sv ca 0", "vmb sv cb 0",
              "xcpa vdd 0 0 vdd 0 0 vtest vstart ca vdd 0 cp",
              "xcpb vdd 0 vdd 0 0 0 vtest vstart cb vdd 0 cp",
              f"vcc ccs 0 {v_gain:.4f}", "rcc ccs cc 1g", "icc 0 cc dc 0 ac 1",
              "xcpc 0 vdd 0 vdd 0 0 vtest vstart cc vdd 0 cp",
              ".options method=trap", ".control", "set num_threads=1", "set filetype=binary",
              f"dc vsw {ICP_V[0]} {ICP_V[-1]} 0.1", "write pump_dc.raw i(vma) i(vmb)",
              "ac lin 3 50meg 150meg", "write pump_ac.raw v(cc)"]
    runs = [(v_gain, ph) for ph in PUMP_PH] + [(v, 0) for v in OFFSET_V if abs(v - v_gain) > 0.01]
    lines += deck.points([{"ph": f"{ph * 1e-12:.4e}", "vh": volts} for volts, ph in runs],
                         f"tran {period / 200:.4e} {PUMP_CYCLES * period:.6e}", "pump", "i(vhm) v(up) v(dn) v(vfree)")
    lines += [".endc", ".end"]
    path = folder / "pump.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "pump.log", folder / "pump0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))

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
        # free vctrl, mid-cycle (clear of the pulses), over the last ten cycles: V a cycle
        ks = np.arange(PUMP_CYCLES - 12, PUMP_CYCLES - 1)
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
    scale = np.interp(ICP_V, sweep, 0.5 * (iup + idn)) / i_ref
    return dict(icp_up=float(np.interp(v_gain, sweep, iup)), icp_dn=float(np.interp(v_gain, sweep, idn)),
                icp_vgrid=list(ICP_V), icp_scale=[float(x) for x in scale], q_off=float(settled[zero]), q_off_vgrid=[v for v, _ in offsets], q_off_v=[float(q) for _, q in offsets],
                mem_gain=float(mem_gain), mem_wgrid=[w * 1e-12 for w in widths], mem_gain_w=[float(g) for g in mem_by_width],
                mem_tau=float(mem_tau), c_loop=c_loop, t_rst=pulse), minutes


def vctrl_cap(folder, fin, band, volts=CAP_V):
    """Capacitance of vctrl in the loop (the pump's capacitor, the line's and the interpolator's
    V-to-I gates, the window comparator's input), pump off, at each vctrl in volts: C on the
    node, and a slow C behind a resistor (the window comparator's input filter) with its time
    constant, fitted to Y = jw (C + Cs / (1 + jw tau))."""
    from scipy.optimize import curve_fit
    text, instances = deck.metered_top()
    top = folder / "top_cap.spice"
    top.write_text(text)
    lines = ["* khutap bench model: capacitance on vctrl, every block on it",
             *deck.header_lines(top), *deck.instance(deck.ports_of_top(), instances),
             "vck ckin 0 0", ".param vh=0.8", "vcc ccs 0 {vh}", "rcc ccs vctrl 1g", "icc 0 vctrl dc 0 ac 1"]
    lines += deck.controls(1 / fin, band, {})
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += deck.points([{"vh": v} for v in volts], f"ac dec 4 {CAP_HZ[0]:.3e} {CAP_HZ[1]:.3e}", "cap", "v(vctrl)")
    lines += [".endc", ".end"]
    path = folder / "cap.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "cap.log", folder / "cap0.raw")
    fits = []
    for index in range(len(volts)):
        ac = raw.last(folder / f"cap{index}.raw")
        w = 2 * np.pi * np.real(np.asarray(ac.time))
        c = np.imag(1 / np.asarray(ac["v(vctrl)"])) / w
        model_c = lambda x, c1, c2, lt: c1 + c2 / (1 + (x * 10 ** lt) ** 2)
        (c1, c2, lt), _ = curve_fit(model_c, w, c, p0=(c[-1], max(c[0] - c[-1], 1e-14), -7), maxfev=5000)
        fits.append((float(c1), float(abs(c2)), float(10 ** lt)))
    print("vctrl: " + ", ".join(f"{c1 * 1e12:.3f} pF + {c2 * 1e12:.3f} pF over {tau * 1e9:.0f} ns at {v} V" for v, (c1, c2, tau) in zip(volts, fits))
          + f" (band {band})")
    return dict(c_vgrid=list(volts), c_v=[f[0] for f in fits], c_slow=float(np.median([f[1] for f in fits])),
                tau_slow=float(np.median([f[2] for f in fits]))), minutes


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
              f"tran 5p {WIN_T0 + WIN_CYCLES * period:.6e} 0 5p uic", "write win.raw v(ck0) v(ck8) v(qe) v(ql)", ".endc", ".end"]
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
             "vvc vc 0 0.8", "vlo vlo 0 0.4", "vst vst 0 1.35"]
    lines += deck.control("wsel", [(0, 0)])
    lines += deck.control("strobe", [(0, 0), ((DET_NS - 6) * 1e-9, 1), ((DET_NS - 3) * 1e-9, 0)])
    lines += [".options klu method=trap", ".control", "set num_threads=1", "set filetype=binary"]
    lines += deck.points([{"dt": d} for d in DET_DUTY], f"tran {period / 50:.4e} {DET_NS * 1e-9:.4e}", "det",
                         "v(out) v(xdd.fo) v(xdd.fob) v(ddec)")
    lines += [".endc", ".end"]
    path = folder / "det.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "det.log", folder / "det0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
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
    node, m4 = vctrl_cap(folder, fin_hz, REF_BAND)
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


def measure_for_loop(folder, fin_hz, duty_pct, band, curve, vtest, v0, vlock):
    """Params for the loop bench's step, at its corner: the line from the loop bench's own curve
    of the kept band, with points added on the step's path (v0 to vlock, where the loop spends
    its cycles); the bias pole and the pfd's buffers from a stepped point at vlock; the pump and
    vctrl's capacitance at vlock; tapsamp's fine window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / fin_hz
    vlock = min(max(vlock, ICP_V[0] + 0.05), ICP_V[-1] - 0.15)
    at = settle_cycles(fin_hz) - 1
    step = (vlock + 0.05, vlock - 0.05)
    # the 4-point curve puts vlock high where it bends: a point below it brackets the lock
    path = [v0, 0.5 * (v0 + vlock), vlock, vlock - 0.08]
    points = [(band, v, 0, 0, settle_cycles(fin_hz)) for v in path]
    points.append((band, step[0], 0, 0, at + max(6, math.ceil(STEP_NS * 1e-9 * fin_hz)) + 1))
    found, m1 = line_deck(folder, fin_hz, [LINE_DUTY] * len(points), points, steps={len(points) - 1: (step[1], at)})
    bias_tau = pole(found[-1][1]["per_cycle"], at, period, step)
    skew = found[-1][1]["skew"]
    if not math.isfinite(skew):
        raise wave.MeasureError("no pfd input edges at the lock point")
    added = [(v, td) for v, (td, _) in zip(path, found) if math.isfinite(td)]
    print("line band %d on the path: " % band + ", ".join(f"{v:.3f} V {td * 1e12:.0f} ps" for v, td in added))
    cp, m2 = pump(folder, fin_hz, v_gain=vlock)
    node, m3 = vctrl_cap(folder, fin_hz, band, [round(vlock, 3)])
    win, m4 = window(folder, fin_hz)
    print(f"model_block_minutes = {m1 + m2 + m3 + m4:.2f}")
    known = {round(v, 4): td for v, td in curve if math.isfinite(td)}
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
        out_dw=nominal.out_dw, k_loss=nominal.k_loss, vlo=nominal.vlo, vstart=nominal.vstart,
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
