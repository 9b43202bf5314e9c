"""Behavioural line and divider for the loop's settling run, fitted to the corner's measurements.

The line: nine equal stages in a chain of ideal switches, each a node slewed by a current set
by the line's measured delay at the bias voltage, which follows vctrl through the measured bias
pole. Its rises and falls may differ by the measured duty drift. The divider: three rippled
toggles on rx's falling edges, as div8 is, with its measured delay behind them.
"""

import math

import numpy as np

from khutap import wave

STAGE_C = 20e-15        # slewed node
SLEW_K = 20             # 1/V: full current till 0.1 V from the rail
SHARP = 18              # per vdd: a stage's switch, +-0.11 vdd wide
SWITCH_LAG = 1.0424     # the switch's overlap stretches a stage by this (T/500 steps, any delay)
OUT_R = 500             # tap driver into the tap's loads
DIV_GATE = 1e-12        # each toggle's own delay; the rest sits in the output bridge
FIT_TOL = 5e-12         # largest fit error let pass at a measured point


def delay_table(curve, margin=0.1):
    """The measured (vctrl, Td) points as a table for a pwl() of vctrl, clamped margin volts past
    the outer points (pwl() extrapolates its end slopes). Returns (volts, delays, v_lo, v_hi)."""
    points = sorted((float(v), float(td)) for v, td in curve if math.isfinite(td))
    if len(points) < 2:
        raise wave.MeasureError(f"the line fit needs two measured points, got {len(points)}")
    volts = np.array([p[0] for p in points])
    delays = np.array([p[1] for p in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(delays) >= 0) or delays[-1] <= 0:
        raise wave.MeasureError(f"the line's delay does not fall with vctrl: {points}")
    lo, hi = volts[0] - margin, volts[-1] + margin
    # ends held so the delay stays positive past the measured span
    first = delays[0] + (delays[0] - delays[1]) / (volts[1] - volts[0]) * margin
    last = max(delays[-1] - (delays[-2] - delays[-1]) / (volts[-1] - volts[-2]) * margin, 0.5 * delays[-1])
    return [lo, *volts, hi], [first, *delays, last], lo, hi


def line_cell(curve, bias_tau, vdd, drift=0.0, load=0.0, name="vcdl_fit"):
    """The line as a subcircuit with vcdl's ports. curve: (vctrl, Td ck0 to ck8) of the kept
    band; bias_tau: the bias pole (s); drift: each stage's fall minus its rise (s), so a tap's
    pulse narrows by drift a stage; load: capacitance on vctrl (F), the gates the fit takes off
    it. The band pins are not read: the fit is the kept band's."""
    if not bias_tau > 0 or not math.isfinite(bias_tau):
        raise wave.MeasureError(f"bias pole {bias_tau} is not a time")
    volts, delays, lo, hi = delay_table(curve)
    table = ", ".join(f"{v:.4f}, {d / 8:.5e}" for v, d in zip(volts, delays))
    if min(delays) / 8 <= abs(drift):
        raise wave.MeasureError(f"drift {drift:.3g} s is a stage's delay or more")
    # stage currents in uA, as node voltages
    charge = STAGE_C * vdd / 2 * 1e6 * SWITCH_LAG
    rise = f"{charge:.4e} / pwl(min(max(v(vb), {lo:.4f}), {hi:.4f}), {table})"
    fall = f"{charge:.4e} / (pwl(min(max(v(vb), {lo:.4f}), {hi:.4f}), {table}) + {drift:.4e})"
    lines = [f".subckt {name} in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vdd vss",
             "* bias pole",
             f"cvl vctrl vss {load:.4e}",
             "ebv vb0 vss vctrl vss 1",
             "rbv vb0 vb 1k",
             f"cbv vb vss {bias_tau / 1e3:.4e}",
             f"brs rs vss v = {rise}",
             f"bfs fs vss v = {fall}",
             "* each stage's ramp is centred where the one before crosses vdd/2",
             f"bs0 s0 vss v = 0.5+0.5*tanh({SHARP / vdd:.4f}*(v(in)-{vdd / 2}))"]
    for k in range(9):
        lines += [f"bn{k} vss n{k} i = 1e-6*(v(rs)*v(s{k})*tanh({SLEW_K}*({vdd}-v(n{k}))) - v(fs)*(1-v(s{k}))*tanh({SLEW_K}*v(n{k})))",
                  f"cn{k} n{k} vss {STAGE_C:.3e}",
                  f"bs{k + 1} s{k + 1} vss v = 0.5+0.5*tanh({SHARP / vdd:.4f}*(v(n{k})-{vdd / 2}))",
                  f"bo{k} o{k} vss v = {vdd}*v(s{k + 1})",
                  f"ro{k} o{k} ck{k} {OUT_R}"]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def divider_cell(delay, vdd, name="div8_fit"):
    """div8 as three rippled toggles on clk's falling edges, reset by rst_n low (out low), its
    output delay behind clk's fall set to delay (s)."""
    bridge = delay - 3 * DIV_GATE
    if not bridge > 0:
        raise wave.MeasureError(f"divider delay {delay:.3g} s is shorter than its three toggles")
    return "\n".join([
        f".subckt {name} clk rst_n out vdd vss",
        f".model {name}_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-13 fall_delay=1e-13)",
        f".model {name}_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".model {name}_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)",
        f".model {name}_buf d_buffer(rise_delay={bridge:.4e} fall_delay={bridge:.4e})",
        f".model {name}_tff d_tff(clk_delay={DIV_GATE:.1e} set_delay={DIV_GATE:.1e} reset_delay={DIV_GATE:.1e} "
        f"rise_delay=1e-13 fall_delay=1e-13 ic=0)",
        f"aadc [clk rst_n] [dclk drst] {name}_adc",
        f"aone one {name}_one",
        f".model {name}_one d_pullup",
        f"azero zero {name}_zero",
        f".model {name}_zero d_pulldown",
        f"ackb dclk ckb {name}_inv",
        f"arst drst rst {name}_inv",
        "* fin/2 and fin/4 reset low, fin/8 set high; out = not qc",
        f"aa one ckb zero rst qa qan {name}_tff",
        f"ab one qa zero rst qb qbn {name}_tff",
        f"ac one qb rst zero qc qcn {name}_tff",
        f"aout qcn qd {name}_buf",
        f"adac [qd] [out] {name}_dac",
        f".ends {name}", ""])


def swap(top, cells):
    """The metered top with instances given other cells: cells maps an instance (xvcdl) to the
    cell it now instantiates."""
    lines = top.split("\n")
    left = dict(cells)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in left:
            words[-1] = left.pop(words[0].lower())
            lines[index] = " ".join(words)
    if left:
        raise wave.MeasureError(f"no instance {sorted(left)} in the top")
    return "\n".join(lines)


def fit_errors(measured, modelled):
    """Fit error at each measured point (s), modelled minus measured; fails where a point is
    missing on either side or is not a delay."""
    if len(measured) != len(modelled) or not len(measured):
        raise wave.MeasureError(f"{len(modelled)} modelled points against {len(measured)} measured")
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)) or np.any(measured <= 0):
        raise wave.MeasureError(f"fit points are not all delays: {measured} against {modelled}")
    return modelled - measured


def divider_delay(clk, out, vdd, time):
    """Mean delay from clk's falling edge to each of out's edges (s), both edges of out, from
    waveforms of one run; with the count of clk falls per out edge pair (8 for div8)."""
    falls = wave.edges(time, clk, vdd / 2, rising=False)
    edges = np.sort(np.concatenate([wave.edges(time, out, vdd / 2), wave.edges(time, out, vdd / 2, rising=False)]))
    if len(edges) < 2 or len(falls) < 9:
        raise wave.MeasureError(f"the divider gave {len(edges)} edges on {len(falls)} clock falls")
    delays = []
    for at in edges:
        before = falls[falls < at]
        if not len(before):
            continue
        delays.append(at - before[-1])
    inside = falls[(falls > edges[0]) & (falls <= edges[-1])]
    ratio = 2 * len(inside) / (len(edges) - 1)
    if len(delays) < 2:
        raise wave.MeasureError("no divider edge after a clock fall")
    return float(np.median(delays)), ratio


def clock_cell(delay, width, period, edge, vdd, name="dcc_fit"):
    """The corrector's output as the clock it gives in lock at the calibrated code: rising at
    delay (mod period), high for width, edges of edge (0-100 %). The input is not read: the bench's clock is periodic."""
    if not 0 < width < period or not edge > 0 or not 0 <= delay:
        raise wave.MeasureError(f"no clock with width {width:.3g} s, edge {edge:.3g} s in {period:.3g} s")
    start = delay - edge / 2
    if start < 0:
        start += period
    return "\n".join([
        f".subckt {name} in out pol t7 t6 t5 t4 t3 t2 t1 t0 vdd vss",
        f"vo o vss pulse(0 {vdd} {start:.6e} {edge:.3e} {edge:.3e} {width - edge:.6e} {period:.6e})",
        f"ro o out {OUT_R}",
        f".ends {name}", ""])


def clock_of(time, volts, vdd, start, stop, period):
    """A clock's rising phase (s, mod period), width (s) and 20-80 % edge, from a run's waveform."""
    rises = wave.edges(time, volts, vdd / 2)
    falls = wave.edges(time, volts, vdd / 2, rising=False)
    width = wave.duty(rises, falls, start, stop) / 100 * period
    inside = wave.window(rises, start, stop)
    if not len(inside):
        raise wave.MeasureError("no rising edge in the window")
    turn = np.angle(np.mean(np.exp(2j * np.pi * inside / period)))
    phase = float(np.mod(turn / (2 * np.pi) * period, period))
    low = wave.edges(time, volts, 0.2 * vdd)
    high = wave.edges(time, volts, 0.8 * vdd)
    ramps = [h - low[low <= h][-1] for h in wave.window(high, start, stop) if np.any(low <= h)]
    if not ramps:
        raise wave.MeasureError("no 20-80 % edge in the window")
    edge = float(np.median(ramps)) / 0.6
    return phase, width, edge


def wire_cell(vdd, name="dcc_wire"):
    """The corrector as a squaring wire: for the block-cost
    runs, where the trim does not matter."""
    return "\n".join([
        f".subckt {name} in out pol t7 t6 t5 t4 t3 t2 t1 t0 vdd vss",
        f"bo o vss v = {vdd}*(0.5+0.5*tanh(40*(v(in)-{vdd / 2})))",
        f"ro o out {OUT_R}",
        f".ends {name}", ""])
