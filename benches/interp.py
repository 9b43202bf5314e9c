#!/usr/bin/env python3
"""Bench interp: the interpolator on the real line, held at Td = T + 25 ps (R7)."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khutap import deck, interp, raw, tapload, wave  # noqa: E402

# blocks of the level above that this bench leaves out; the input clock drives the line's in
DROP = ("xrx", "xdcc", "xref", "xcp", "xdiv8", "xdutydet")
VTEST = 0.644           # the ladder's vtest, share of vdd (dcc_ref)
TARGET = 25e-12         # line held this much longer than T
SETTLE = 20e-9          # the line's bias after the start of switching
LINE_MIN_CYCLES = 12
COARSE_CYCLES = 8       # band search and bracket: Td read ~3 ps short at 6 cycles, settled reads refine it
V_LOW, V_HIGH = 0.35, 1.35
SLOPE = -0.35           # d ln Td / dV, first guess: vtest to T + 25 ps, -0.36 (tt, band 1), -0.33 (ss_hot, band 0)
TRIES = 6
CLOSE = 0.004           # ln Td within 0.4 % of the target ends the coarse search
REFINE = 0.015          # V either side of the first estimate
NC = 4                  # cycles a code; its edge is read 3.25 T after the change (tt: 2.5 T reads within 0.006 LSB)
ALIGN = 0.75            # change this share of T after out's rise: the read pulse (48..52 % at tt) has ended
# sweep's largest step: at 50 ps (T/50 at 400 MHz) out's edge wandered +-8 ps from cycle to cycle at one
# code (ff_cold), at 25 and 10 ps within 0.1 ps (interp-dnl-ff-cold-400.md); 800 MHz keeps T/50
SWEEP_STEP_MAX = 25e-12
TAPS = [f"ck{k}" for k in range(9)]


def top(name="interp_top"):
    """The level above (blocks/khutap.spice) without the blocks in DROP, the nets only they
    drove, and with the line's input on ckin. Each block on its own metered supply."""
    text = deck.top_text().replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+khutap_analog\b(.*?)^\.ends\b", text)
    if not match:
        raise deck.SimError("blocks/khutap.spice: no .subckt khutap_analog")
    lines = match[1].split("\n")
    kept, instances = [], []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in DROP:
            continue
        kept.append(words)
    dropped = {w for line in lines[1:] for w in line.split()[1:] if line.split() and line.split()[0].lower() in DROP}
    driven = {w for words in kept if words[0][0].lower() == "x" for w in words[1:-1]}
    body = []
    for words in kept:
        words = ["ckin" if w == "ckd" else w for w in words]
        if words[0][0].lower() == "c" and words[1] in dropped and words[1] not in driven:
            continue
        if words[0][0].lower() == "x":
            if words[-3] != "vdd":
                raise deck.SimError(f"instance {words[0]} does not end in 'vdd vss CELL'")
            words[-3] = f"vdd_{words[0]}"
            instances.append(words[0])
        body.append(" ".join(words))
    used = {w for line in body for w in line.split()[1:]}
    ports = [p for p in lines[0].split() if p in used] + [f"vdd_{one}" for one in instances]
    # the sampler and the pfd as the taps' loads only
    cells = Path(deck.env("SIGNOFF_NETLIST")).read_text()
    loads, cut = [], []
    for cell in tapload.CUTS:
        one, done = tapload.cut(cells, cell)
        if done:
            loads.append(one)
            cut += [line.split()[0] for line in body if line.endswith(f" {cell}")]
            body = [re.sub(rf" {cell}$", f" {cell}_load", line) for line in body]
    text = "\n".join([*loads, f".subckt {name} " + " ".join(ports), *body, f".ends {name}", ""])
    return text, ports, instances, cut


def header(top_file):
    return [*deck.header_lines(top_file), ".options klu method=trap"]


def bench_lines(ports, instances, fin, duty, changes=None):
    """Instance, supplies, clock and control pins. changes None: code 0 and the band from the
    parameters b0..b2, vctrl from vc; else the band from them too and s5..s0 stepping to code k
    at changes[k] (code 0 from the start)."""
    lines = [f"xk {' '.join(ports)} interp_top"]
    lines += [f"vam_{one} vdd vdd_{one} 0" for one in instances]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "cl ckout vss 250f", "vvc vctrl 0 {vc}"]
    lines += deck.clock("ck", "ckin", fin, duty)
    lines += [f"vc_bt{k} bt{k}_drv 0 {{b{k}*vdd}}" for k in range(3)]
    lines += [f"rc_bt{k} bt{k}_drv bt{k} {deck.CONTROL_R}" for k in range(3)]
    # pfd held cleared: its input buffers still load ck0 and ck8
    lines += deck.control("start", [(0, 0)])
    for bit in range(6):
        steps = [(0, 0)]
        for code, at in enumerate([] if changes is None else changes):
            level = (code >> bit) & 1
            if code and level != steps[-1][1]:
                steps.append((at, level))
        lines += deck.control(f"s{bit}", steps)
    return lines


def line_points(folder, name, fin, duty, points, coarse=False):
    """Td a point (band, vctrl), each a transient from its own operating point, read in the
    cycle before last once the bias has settled (coarse: after COARSE_CYCLES); inf where the
    pulse did not get through. Settled points also give out's rise after the grid's edges."""
    period = 1 / fin
    cycles = COARSE_CYCLES if coarse else max(LINE_MIN_CYCLES, math.ceil(SETTLE / period) + 2)
    text, ports, instances, _ = top()
    top_file = folder / f"top_{name}.spice"
    top_file.write_text(text)
    lines = [f"* bench interp: line points, {name}", *header(top_file)]
    lines += bench_lines(ports, instances, fin, duty)
    lines += [".param vc=1.0 b0=0 b1=0 b2=0", ".control", "set filetype=binary"]
    saves = " ".join([f"v(xk.{tap})" for tap in TAPS] + ([] if coarse else ["v(ckout)"]))
    sets = [{**deck.band_params(band), "vc": f"{volts:.4f}"} for band, volts in points]
    lines += deck.points(sets, f"tran {period / 50:.4e} {cycles * period:.6e}", name, saves)
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
    vdd = float(deck.env("SIGNOFF_VDD"))
    delays, phases = [], []
    for index in range(len(points)):
        plot = raw.last(folder / f"{name}{index}.raw")
        if not coarse:
            # out's rise after the grid's edges at code 0, for the sweep's schedule
            rises = wave.window(wave.edges(plot.time, plot["v(ckout)"], vdd / 2), (cycles - 3) * period, cycles * period)
            phases.append(float(np.median(rises % period)) if len(rises) else np.nan)
        else:
            phases.append(np.nan)
        taps = [wave.edges(plot.time, plot[f"v(xk.{tap})"], vdd / 2) for tap in TAPS]
        start = (cycles - 2) * period
        try:
            delays.append(sum(wave.stage_delays(taps, start, start + 1.1 * period)))
        except wave.MeasureError:
            delays.append(np.inf)
    for (band, volts), td in zip(points, delays):
        print(f"line band {band} {volts:.3f} V: {td * 1e12:.1f} ps{' (coarse)' if coarse else ''}")
    return delays, minutes, phases


def pick_band(at_vtest, period):
    """The loop's band search: the first band not shorter than T at vtest stops it, the one
    before is kept."""
    for band, td in enumerate(at_vtest):
        if td >= period:
            return max(band - 1, 0)
    return 3


def vctrl_for(points, target):
    """vctrl at which Td = target, interpolated on log Td between measured points."""
    good = sorted((v, td) for v, td in points if np.isfinite(td))
    vs, tds = np.array([p[0] for p in good]), np.array([p[1] for p in good])
    if len(tds) < 2 or not np.all(np.diff(tds) < 0):
        raise wave.MeasureError(f"Td does not fall with vctrl: {[(round(v, 3), round(t * 1e12)) for v, t in good]}")
    if not tds[-1] <= target <= tds[0]:
        return None
    return float(np.interp(np.log(target), np.log(tds[::-1]), vs[::-1]))


def bracket(folder, fin, duty, band, known, target):
    """vctrl near Td = target on one band from coarse points (secant on log Td), or None where
    the band cannot reach it between V_LOW and V_HIGH. known: coarse points already run."""
    points, minutes = list(known), 0.0
    for run in range(TRIES):
        volts = round(interp.next_vctrl(points, target, V_LOW, V_HIGH, SLOPE), 4)
        near = min(points, key=lambda p: abs(p[0] - volts))
        if abs(near[0] - volts) < 1e-4:
            # clamped onto a point already run: the band ends short of the target
            return None, minutes
        (td,), more, _ = line_points(folder, f"coarse{band}_{run}", fin, duty, [(band, volts)], coarse=True)
        minutes += more
        if not np.isfinite(td):
            return None, minutes
        points.append((volts, td))
        if abs(np.log(td / target)) < CLOSE:
            return volts, minutes
    good = vctrl_for(points, target)
    if good is None:
        raise wave.MeasureError(f"band {band}: no bracket of Td = {target * 1e12:.1f} ps after {TRIES} points")
    return good, minutes


def operating_point(folder, fin, duty, vdd):
    """Band and vctrl for Td = T + 25 ps: the band the loop keeps, or, where the line there
    cannot reach T + 25 ps between 0.35 and 1.35 V, the nearest band that can. Coarse points
    find the band and a first vctrl; two settled points either side of it set vctrl."""
    period = 1 / fin
    target = period + TARGET
    vtest = VTEST * vdd
    search, minutes = {}, 0.0

    def at_vtest(band):
        nonlocal minutes
        if band not in search:
            (search[band],), more, _ = line_points(folder, f"search{band}", fin, duty, [(band, vtest)], coarse=True)
            minutes += more
        return search[band]

    # from the top band down: Td grows with the band, so the first band short of T is the one
    # pick_band keeps, and the bands below it need no point (1 point at ff_cold 400 MHz, not 4)
    for band in (3, 2, 1, 0):
        if not at_vtest(band) >= period:
            break
    if not all(search[b] < search[b + 1] for b in sorted(search)[:-1]):
        for band in range(4):
            at_vtest(band)
    kept = pick_band([search.get(b, -np.inf) for b in range(4)], period)
    print(f"band_kept = {kept}")
    order = sorted(range(4), key=lambda b: (abs(b - kept), -b))
    for band in order:
        known = [(vtest, at_vtest(band))] if np.isfinite(at_vtest(band)) else []
        if not known:
            (td,), more, _ = line_points(folder, f"coarse{band}_v", fin, duty, [(band, V_HIGH)], coarse=True)
            minutes += more
            if not np.isfinite(td):
                continue
            known = [(V_HIGH, td)]
        v0, more = bracket(folder, fin, duty, band, known, target)
        minutes += more
        if v0 is not None:
            break
    else:
        raise wave.MeasureError(f"no band reaches Td = T + 25 ps between {V_LOW} and {V_HIGH} V")
    near = [round(v0 + REFINE, 4), round(v0 - REFINE, 4)]
    fine, more, phases = line_points(folder, "refine", fin, duty, [(band, v) for v in near])
    minutes += more
    points = list(zip(near, fine))
    phase = dict(zip(near, phases))
    volts = vctrl_for(points, target)
    for run in range(TRIES):
        if volts is not None:
            break
        # the pair missed: one more settled point beyond its nearer end
        side = min(points, key=lambda p: abs(np.log(p[1] / target)))
        away = round(side[0] + (REFINE if side[1] > target else -REFINE) * 2, 4)
        if not V_LOW <= away <= V_HIGH:
            break
        (td,), more, (one,) = line_points(folder, f"refine_{run}", fin, duty, [(band, away)])
        minutes += more
        points.append((away, td))
        phase[away] = one
        volts = vctrl_for(points, target)
    if volts is None:
        raise wave.MeasureError(f"band {band}: the settled points do not bracket Td = {target * 1e12:.1f} ps")
    print(f"band = {band}")
    print(f"vtest_v = {vtest:.4f}")
    print(f"op_minutes = {minutes:.2f}")
    nearest = min((v for v in phase if np.isfinite(phase[v])), key=lambda v: abs(v - volts), default=None)
    if nearest is None:
        raise wave.MeasureError("ckout does not toggle at the settled points")
    return band, volts, phase[nearest]


def sweep(folder, fin, duty, band, volts, phase):
    period = 1 / fin
    settle = math.ceil(SETTLE / period)
    starts, reads, end = interp.code_schedule(settle * period, period, phase, [NC] * 64, ALIGN)
    stop = end + period
    text, ports, instances, cut = top()
    top_file = folder / "top_sweep.spice"
    top_file.write_text(text)
    code = deck.thermometer(band)
    lines = ["* bench interp: 64 codes", *header(top_file)]
    lines += bench_lines(ports, instances, fin, duty, changes=starts)
    lines += [f".param vc={volts:.4f} b0={code['bt0']} b1={code['bt1']} b2={code['bt2']}"]
    saves = [f"v(xk.{tap})" for tap in TAPS] + ["v(ckout)", "v(xk.ckint)", "v(xk.xinterp.ea)", "v(xk.xinterp.eb)"]
    saves += [f"i(vam_{one})" for one in instances if one not in cut]
    # only what is read is kept: the rest took ~18 % of a design deck's CPU time
    lines += [f".save {' '.join(saves)}", f".tran {period / 50:.4e} {stop:.6e} 0 {min(period / 50, SWEEP_STEP_MAX):.4e}",
              ".control", "set filetype=binary", "run", f"write sweep.raw {' '.join(saves)}", ".endc", ".end"]
    path = folder / "sweep.sp"
    path.write_text("\n".join(lines) + "\n")
    minutes = deck.run(path, folder / "sweep.log", folder / "sweep.raw")
    # a cut block's supply draws for its kept stages alone: no power figure of its own
    return raw.last(folder / "sweep.raw"), [one for one in instances if one not in cut], (settle * period, end, reads), minutes


def main():
    folder = Path(deck.env("SIGNOFF_DIR")).resolve()
    fin = float(deck.env("SIGNOFF_FIN_MHZ")) * 1e6
    # the rows give no duty: the loop rows' 40 %, as the line sees it before the trim
    duty = float(deck.env("SIGNOFF_DUTY_IN", "40"))
    vdd = float(deck.env("SIGNOFF_VDD"))
    period = 1 / fin

    print(f"duty_in_pct = {duty:.1f}")
    band, volts, phase = operating_point(folder, fin, duty, vdd)
    print(f"vctrl_v = {volts:.4f}")
    print(f"out_phase_ps = {phase * 1e12:.1f}")
    plot, instances, times, minutes = sweep(folder, fin, duty, band, volts, phase)
    print(f"sweep_minutes = {minutes:.2f}")
    figures(folder, plot, instances, times, period, vdd)
    return 0


def figures(folder, plot, instances, times, period, vdd):
    t = plot.time
    taps = [wave.edges(t, plot[f"v(xk.{tap})"], vdd / 2) for tap in TAPS]
    begin, end, starts = times
    td = sum(wave.stage_delays(taps, begin, end - 2 * period))
    print(f"td_ps = {td * 1e12:.2f}")
    print(f"td_error_ps = {(td - period) * 1e12:.2f}")

    ck0 = taps[0]
    rises = wave.edges(t, plot["v(ckout)"], vdd / 2)
    falls = wave.edges(t, plot["v(ckout)"], vdd / 2, rising=False)
    phases = interp.code_phases(ck0, rises, starts, period)
    np.savetxt(folder / "phases.csv", np.column_stack([np.arange(64), phases * 1e12]), header="code phase_ps", fmt="%.4f")
    dnl, inl, monotonic, worst = interp.linearity(phases, period)
    step = interp.steps(phases, period)
    print(f"lsb_ps = {period / 64 * 1e12:.3f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"dnl_worst_code = {worst}")
    print(f"step_min_lsb = {np.min(step) / (period / 64):.4f}")
    print(f"step_max_lsb = {np.max(step) / (period / 64):.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"monotonic = {int(monotonic)}")
    duty_out = interp.duties(rises, falls, starts, period)
    print(f"duty_spread_pct = {interp.spread(duty_out):.4f}")
    print(f"duty_min_pct = {np.min(duty_out):.3f}")
    print(f"duty_max_pct = {np.max(duty_out):.3f}")
    taps_duty = []
    for tap in TAPS:
        r = wave.edges(t, plot[f"v(xk.{tap})"], vdd / 2)
        f = wave.edges(t, plot[f"v(xk.{tap})"], vdd / 2, rising=False)
        taps_duty.append(wave.duty(r, f, begin, end))
    print(f"duty_ck0_pct = {taps_duty[0]:.3f}")
    print(f"duty_ck8_pct = {taps_duty[8]:.3f}")
    # the interpolator's own share: out against the blend of its two taps' duties
    k, n = np.arange(64) // 8, np.arange(64) % 8
    blend = (1 - n / 8) * np.array(taps_duty)[k] + n / 8 * np.array(taps_duty[1:8] + taps_duty[:1])[k]
    print(f"duty_spread_own_pct = {interp.spread(duty_out - blend):.4f}")

    spacing = td / 8
    slews = []
    inside = (t >= begin) & (t <= end)
    for node in ("ea", "eb"):
        v = plot[f"v(xk.xinterp.{node})"][inside]
        for rising in (True, False):
            one = interp.transitions(t[inside], v, 0.1 * vdd, 0.9 * vdd, rising)
            if not len(one):
                raise wave.MeasureError(f"{node} makes no full {'rise' if rising else 'fall'}")
            slews.append(np.mean(one))
            print(f"slew_{node}_{'rise' if rising else 'fall'}_ps = {np.mean(one) * 1e12:.1f}")
    print(f"replica_slew_sp = {np.mean(slews) / spacing:.3f}")
    print(f"replica_slew_min_sp = {np.min(slews) / spacing:.3f}")
    print(f"replica_slew_max_sp = {np.max(slews) / spacing:.3f}")

    span = t[inside]
    for one in instances:
        current = np.trapezoid(plot[f"i(vam_{one})"][inside], span) / (span[-1] - span[0])
        print(f"power_{one[1:]}_mw = {current * vdd * 1e3:.4f}")
        if one == "xinterp":
            print(f"power_mw = {current * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimError, raw.RawError, wave.MeasureError, KeyError) as error:
        print(f"interp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
