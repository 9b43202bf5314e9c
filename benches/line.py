#!/usr/bin/env python3
"""Bench line: vcdl with the pfd, tapsamp and interp on its taps, as blocks/khutap.spice has them."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khutap import deck, raw, wave  # noqa: E402
from khutap import line  # noqa: E402

KEEP = ("xvcdl", "xpfd", "xtapsamp", "xinterp")
# --alone (signoff/vcdl.toml): the drawn line with its loads' input gates (benches/line_loads.spice),
# and the references from the ladder's resistor lengths; the blocks on its taps are not drawn yet
ALONE = "--alone" in sys.argv[1:]
LOADS = {"pfd": "pfd_load", "tapsamp": "tapsamp_load", "interp": "interp_load", "tapdum": "tapdum_load"}
DUMMIES = ("tapdum",)     # the taps' dummy loads, kept with the blocks
TAPS = [f"ck{k}" for k in range(9)]
VLO, VHI = 0.35, 1.35    # the specification's control range
REFS = ("vlo", "vtest", "vstart")   # the dcc ladder's taps; a point's vctrl may name one (R25)
SETTLE = 12e-9          # bias settled from the operating point (vcdl-bias-settling.md)
CYCLES = 2              # cycles read after SETTLE
SLOW, FAST = (400, 40), (800, 40)   # the pulses each band must pass: MHz, duty %
# band ends, read at 400 MHz: held from the operating point, a 5 ps step (T/50 read band 0 at
# 1.35 V 26 ps long at ff, 1.89 V, 105 C; 5 ps reads within 0.6 ps of 2 ps; vcdl-band-overlap-ff-hot.md)
HOLD_STEP = 5e-12
HOLD = {VHI: 8, VLO: 16}   # cycles after ck8's first edge; 0.35 V moves < 1 ps a cycle from ~cycle 8
SETTLED = 1e-12            # most a held end may move a cycle
FILL = 3                   # band 3 at 0.35 V is 5.7 ns at ss_hot, under three 400 MHz cycles


def top_text():
    """The loop's level above, cut to the line and the blocks on its taps; each block on its
    own supply pin vdd_<instance>; ckd (the corrector's output) and the taps brought out."""
    text = deck.top_text()
    match = re.search(r"(?ims)^\.subckt\s+khutap_analog\b(.*?)^\.ends\b", text)
    if not match:
        raise deck.SimError("blocks/khutap.spice: no .subckt khutap_analog")
    lines = [one for one in match[1].replace("\n+", " ").split("\n")[1:] if one.split() and not one.lstrip().startswith("*")]
    instances = [one.split() for one in lines if one.split()[0].lower() in KEEP]
    if sorted(words[0].lower() for words in instances) != sorted(KEEP):
        raise deck.SimError(f"blocks/khutap.spice lacks one of {KEEP}")
    dummies = [one.split() for one in lines if one.split()[-1].lower() in DUMMIES]
    if len(dummies) != 1 or dummies[0][1:9] != TAPS[1:]:
        raise deck.SimError("blocks/khutap.spice: no one tapdum on ck1..ck8")
    nodes = {node for words in instances for node in words[1:-3]}
    instances += dummies
    kept = []
    for words in instances:
        if words[-3] != "vdd":
            raise deck.SimError(f"{words[0]} does not end in 'vdd vss CELL'")
        cell = LOADS.get(words[-1].lower(), words[-1]) if ALONE else words[-1]
        kept.append(" ".join(words[:-3] + [f"vdd_{words[0]}"] + [words[-2], cell]))
    for one in lines:
        words = one.split()
        if words[0][0].lower() == "c" and all(node in nodes | {"vss"} for node in words[1:3]):
            kept.append(" ".join(words))
    inputs = ["ckd", "vctrl", "start", "bt2", "bt1", "bt0", "s5", "s4", "s3", "s2", "s1", "s0"]
    for node in inputs + TAPS:
        if node not in nodes:
            raise deck.SimError(f"blocks/khutap.spice: no node {node} on the line's blocks")
    ports = TAPS + inputs + [f"vdd_{words[0]}" for words in instances] + ["vss"]
    return "\n".join([".subckt line_top " + " ".join(ports), *kept, ".ends line_top", ""]), ports


def write_deck(folder, name, points):
    """One deck: each point (band, vctrl, MHz, duty) a transient from its own operating point."""
    text, ports = top_text()
    top = folder / "top_line.spice"
    top.write_text(text)
    vdd = float(deck.env("SIGNOFF_VDD"))
    lines = [f"* khutap bench line, {name}", *deck.header_lines(top)]
    if ALONE:
        lines.append(f'.include "{Path(__file__).resolve().parent / "line_loads.spice"}"')
    lines.append("xl " + " ".join(ports) + " line_top")
    lines += [f"vam_{port[4:]} vdd {port} 0" for port in ports if port.startswith("vdd_")]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0",
              ".param vc=0 rt=0 rs=0 b0=0 b1=0 b2=0 per=1.25e-9 wid=0.4e-9"]
    # vctrl = vc + rt vtest + rs vstart: a fixed level, or a ladder tap through a unity buffer
    lines += ladder_lines() if ALONE else ["xref vlo vtest vstart vdd vss dcc_ref"]
    lines += ["vvc vcx 0 {vc}",
              "evt vcy vcx vtest vss {rt}", "evs vctrl vcy vstart vss {rs}"]
    # rx-like drive: 50 ohm source, 80 ps edges, rx's first inverter, the corrector's output inverter
    lines += [f"vck ckin_src 0 pulse(0 {{vdd}} 0.2e-9 {deck.EDGE:.3e} {deck.EDGE:.3e} {{wid}} {{per}})",
              "rck ckin_src ckin 50",
              "xd1p c1 ckin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 ad=0.406 as=0.406 pd=3.38 ps=3.38",
              "xd1n c1 ckin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58",
              "xd2p ckd c1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "xd2n ckd c1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "cwc1 c1 vss 2f"]
    lines += [f"vc_bt{k} bt{k}_drv 0 {{b{k}*vdd}}" for k in range(3)]
    lines += [f"rc_bt{k} bt{k}_drv bt{k} {deck.CONTROL_R}" for k in range(3)]
    for pin, level in {"start": 1, **{f"s{k}": 0 for k in range(6)}}.items():
        lines += deck.control(pin, [(0, level)])
    saves = " ".join(f"v({node})" for node in TAPS + ["vctrl", *REFS]) + " i(vam_xvcdl)"
    # rshunt: the dynamic sampler nodes have no DC path (op fails at ff_cold without it)
    lines += [".options klu method=trap rshunt=1e10", ".control", "set filetype=binary"]
    sets, runs = [], []
    for band, volts, mhz, duty, *hold in points:
        period = 1e-6 / mhz
        if isinstance(volts, str):
            level = {"vc": "0", "rt": int(volts == "vtest"), "rs": int(volts == "vstart")}
        else:
            level = {"vc": f"{volts:.4f}", "rt": 0, "rs": 0}
        sets.append({**deck.band_params(band), **level, "per": f"{period:.6e}",
                     "wid": f"{duty / 100 * period - deck.EDGE:.6e}"})
        if hold:
            # FILL cycles for the first edge to reach ck8, the held cycles, one for the last edges
            runs.append(f"tran {HOLD_STEP:.4e} {0.2e-9 + (FILL + hold[0] + 1) * period:.6e}")
        else:
            runs.append(f"tran {period / 50:.4e} {SETTLE + (CYCLES + 1) * period + 0.2e-9:.6e}")
    # a reset a point, not alter: without it a point's op starts from the run before and band 0
    # at 0.35 V, 400 MHz read 5 ps longer at ff_cold (line-bench-minutes.md)
    lines += deck.points(sets, runs, name, saves)
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def ladder_lines():
    """The ladder (blocks/dcc_ref.spice) as ideal resistors in its devices' length ratio: one
    device and one width, so the ratio is the string's, less its heads (0.25 % at vtest)."""
    pins, devices = deck.subckt((deck.ROOT / "blocks" / "dcc_ref.spice").read_text(), "dcc_ref", "blocks/dcc_ref.spice")
    nets = dict(zip(pins, ("vlo", "vtest", "vstart", "vdd", "vss")))
    lines = []
    for one in devices:
        words = one.split()
        if not words[0].lower().startswith("x"):
            continue
        length = re.search(r"\bL=([0-9.]+)", one)
        if not length or "res_high_po" not in one:
            raise deck.SimError(f"blocks/dcc_ref.spice: not a res_high_po with L: {one.strip()}")
        ends = [nets.get(w, w) for w in words[1:3]]
        lines.append(f"rlad{len(lines)} {ends[0]} {ends[1]} {float(length[1]) * 1e3:.6g}")
    if len(lines) != 4:
        raise deck.SimError(f"blocks/dcc_ref.spice: {len(lines)} resistors, not 4")
    return lines


def ladder_volts(plot, vdd, start):
    """The ladder's vlo, vtest, vstart (means after start) and the point's vctrl; the ladder
    must be ordered inside 0..vdd and flat, and vctrl driven."""
    keep = plot.time >= start
    if np.count_nonzero(keep) < 2:
        raise wave.MeasureError("no ladder samples after the settling time")
    volts = []
    for node in (*REFS, "vctrl"):
        if f"v({node})" not in plot:
            raise wave.MeasureError(f"no v({node}) in the run")
        trace = plot[f"v({node})"][keep]
        if not np.all(np.isfinite(trace)) or np.ptp(trace) > 0.01 * vdd:
            raise wave.MeasureError(f"{node} is not a steady level: {np.min(trace):.3f}..{np.max(trace):.3f} V")
        volts.append(float(np.mean(trace)))
    if not 0 < volts[0] < volts[1] < volts[2] < vdd:
        raise wave.MeasureError(f"ladder out of order: vlo {volts[0]:.3f}, vtest {volts[1]:.3f}, vstart {volts[2]:.3f} V")
    return dict(zip((*REFS, "vctrl"), volts))


def run(folder, name, points):
    """Simulate the points; for each: delay, tap gaps, passed, tap duties, line power (W) and
    the ladder's levels. A point whose vctrl names a ladder tap reads its level from the run."""
    path, vdd = write_deck(folder, name, points)
    minutes = deck.run(path, folder / f"{name}.log", folder / f"{name}0.raw")
    found = []
    for index, (band, volts, mhz, duty, *hold) in enumerate(points):
        period = 1e-6 / mhz
        plot = raw.last(folder / f"{name}{index}.raw")
        refs = ladder_volts(plot, vdd, SETTLE)
        tap = volts if isinstance(volts, str) else None
        if tap:
            if abs(refs["vctrl"] - refs[tap]) > 1e-3:
                raise wave.MeasureError(f"vctrl {refs['vctrl']:.4f} V is not the ladder's {tap} {refs[tap]:.4f} V")
            volts = refs[tap]
        rises = [wave.edges(plot.time, plot[f"v({tap})"], vdd / 2) for tap in TAPS]
        falls = [wave.edges(plot.time, plot[f"v({tap})"], vdd / 2, rising=False) for tap in TAPS]
        start, stop = SETTLE, SETTLE + CYCLES * period
        ok, duties = line.passes(rises, falls, start, plot.time[-1], period)
        held = ""
        try:
            if hold:
                if not len(rises[8]):
                    raise wave.MeasureError("no edge reached ck8")
                # every cycle from ck8's first edge to one before the run's end
                delays, gaps, move = line.held_delay(rises, rises[8][0], plot.time[-1] - period, period, SETTLED)
                held = f" (cycle {len(delays)} after ck8's first edge; moved {move * 1e12:.2f} ps)"
            else:
                gaps = line.spacings(rises, start, stop)
        except wave.MeasureError as error:
            gaps = np.full(8, np.nan)
            held = f" ({error})" if hold else ""
        keep = plot.time >= start
        power = float(np.trapezoid(plot["i(vam_xvcdl)"][keep], plot.time[keep]) / (plot.time[-1] - start)) * vdd
        read = bool(np.all(np.isfinite(gaps)))
        # a held end that passes but has not settled still passes; its delay is not read
        found.append({"band": band, "v": volts, "mhz": mhz, "td": float(np.sum(gaps)), "gaps": gaps,
                      "ok": ok and read, "passes": ok and (read or bool(hold)), "duty": duties,
                      "power": power, "tap": tap, "refs": refs})
        if read:
            note = f"{np.sum(gaps) * 1e12:.1f} ps" if hold else f"{np.sum(gaps) * 1e12:.0f} ps"
        else:
            note = "no delay read" if hold else "no edge"
        print(f"{name}: band {band} {volts:.3f} V {mhz} MHz {duty} %: {note}{held}, "
              f"{'passes' if ok else 'lost'}, duty ck0 {duties[0]:.1f} ck8 {duties[8]:.1f} %, {power * 1e3:.3f} mW")
    return found, minutes


def guess_v(points, target):
    """vctrl for a delay target in one band: 1/Td taken as linear in vctrl between measured points."""
    points = sorted((p["v"], p["td"]) for p in points if p["ok"])
    volts = np.array([p[0] for p in points])
    rate = 1 / np.array([p[1] for p in points])
    return float(np.interp(1 / target, rate, volts, left=volts[0] - 0.2, right=volts[-1] + 0.2))


def lock_point(folder, fin, band, known, vtest):
    """Runs around Td = T in the kept band until two bracket it; gaps, power and K_DL there."""
    period = 1e-6 / fin
    have = [p for p in known if p["band"] == band and p["mhz"] == fin and p["ok"]]
    minutes = 0.0
    for attempt in range(3):
        tds = [p["td"] for p in have]
        if any(td <= period for td in tds) and any(td >= period for td in tds) and attempt:
            break
        centre = guess_v(have, period) if len(have) >= 2 else vtest - 0.3
        volts = [round(centre + step, 4) for step in (0.04, -0.04)] if attempt == 0 else [round(centre, 4)]
        found, spent = run(folder, f"lock{attempt}", [(band, v, fin, FAST[1]) for v in volts])
        have += [p for p in found if p["ok"]]
        minutes += spent
    below = max((p for p in have if p["td"] <= period), key=lambda p: p["td"], default=None)
    above = min((p for p in have if p["td"] >= period), key=lambda p: p["td"], default=None)
    if below is None or above is None:
        raise wave.MeasureError(f"band {band} does not reach Td = T: {[(p['v'], round(p['td'] * 1e12)) for p in have]}")
    pair = [below, above]
    gaps = line.at_delay([(p["td"], p["gaps"]) for p in pair], period)
    vector = line.at_delay([(p["td"], [p["v"], p["power"], *p["duty"]]) for p in pair], period)
    kdl = abs(above["td"] - below["td"]) / max(abs(above["v"] - below["v"]), 1e-3)
    return gaps, vector[0], vector[1], vector[2:], kdl, minutes


def main():
    started = time.monotonic()
    folder = Path(deck.env("SIGNOFF_DIR")).resolve()
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))
    fin = float(os.environ.get("SIGNOFF_FIN_MHZ") or FAST[0])
    period = 1e-6 / fin
    minutes = 0.0

    # band search at the ladder's vtest (the logic's rule), at the locking rate
    search = [(band, "vtest", fin, FAST[1]) for band in range(4)]
    if sample:
        found, minutes = run(folder, "search", search)
    else:
        ends = [(b, v, *pulse, *([HOLD[v]] if pulse == SLOW else [])) for b in range(4)
                for v, pulse in ((VHI, FAST), (VHI, SLOW), (VLO, FAST), (VLO, SLOW))]
        release = [(band, "vstart", fin, FAST[1]) for band in range(4)]
        found, minutes = run(folder, "range", search + ends + release)
    at_vtest = [next(p for p in found if p["band"] == b and p["tap"] == "vtest") for b in range(4)]
    refs = {node: float(np.mean([p["refs"][node] for p in found])) for node in REFS}
    for node in REFS:
        print(f"{node}_v = {refs[node]:.4f}")
    kept = 0
    for band, point in enumerate(at_vtest):
        if not point["ok"] or point["td"] >= period:
            kept = max(band - 1, 0)
            break
    else:
        kept = 3
    print(f"band_kept = {kept}")

    try:
        gaps, vlock, power, duties, kdl, spent = lock_point(folder, fin, kept, found, refs["vtest"])
    except wave.MeasureError as error:
        # the line's failure, not the bench's: the figures at lock are not printed, so their
        # rows fail as unmeasured; the range is still read
        print(f"note: no lock point: {error}")
        gaps = None
    else:
        minutes += spent
        err, worst = line.spacing_error(gaps, period)
        print("tap gaps at Td = T, ps: " + " ".join(f"{g * 1e12:.1f}" for g in gaps))
        print(f"spacing_err_ps = {err * 1e12:.2f}")
        print(f"spacing_worst_tap = {worst}")
        print(f"vctrl_lock_v = {vlock:.4f}")
        print(f"lock_window_mv = {line.window_margin(vlock, refs['vlo'], refs['vstart']) * 1e3:.1f}")

    if not sample:
        def pick(band, volts, pulse):
            return next(p for p in found if p["band"] == band and not p["tap"] and p["v"] == volts
                        and p["mhz"] == pulse[0])
        # band ends: the held 400 MHz runs, a pulse every band must pass
        slow = [pick(b, VLO, SLOW) for b in range(4)]
        fast = [pick(b, VHI, SLOW) for b in range(4)]
        print(f"td_vtest_b0_ps = {at_vtest[0]['td'] * 1e12:.1f}" if at_vtest[0]["ok"] else "td_vtest_b0 lost")
        # release at vstart: the kept band >= 30 ps shorter than at vtest (the sequence's step 4)
        at_vstart = [next(p for p in found if p["band"] == b and p["tap"] == "vstart") for b in range(4)]
        print(f"td_vstart_b0_ps = {at_vstart[0]['td'] * 1e12:.1f}" if at_vstart[0]["ok"] else "td_vstart_b0 lost")
        if at_vtest[kept]["ok"] and at_vstart[kept]["ok"]:
            print(f"release_step_ps = {(at_vtest[kept]['td'] - at_vstart[kept]['td']) * 1e12:.1f}")
        if all(p["ok"] for p in fast[:1]):
            print(f"min_delay_ps = {fast[0]['td'] * 1e12:.1f}")
        if slow[3]["ok"]:
            print(f"max_delay_ps = {slow[3]['td'] * 1e12:.1f}")
        for b in range(4):
            if slow[b]["ok"] and fast[b]["ok"]:
                print(f"span_b{b} = {slow[b]['td'] / fast[b]['td']:.3f}")
                print(f"kdl_b{b}_ns_per_v = {(slow[b]['td'] - fast[b]['td']) / (VHI - VLO) * 1e9:.3f}")
        if all(p["ok"] for p in slow + fast):
            worst_ovl, pairs = line.overlap([p["td"] for p in slow], [p["td"] for p in fast])
            for b, one in enumerate(pairs):
                print(f"overlap_b{b}{b + 1}_pct = {one:.1f}")
            print(f"overlap_pct = {worst_ovl:.1f}")
            print(f"span_ratio = {slow[3]['td'] / fast[0]['td']:.3f}")
        for b in range(4):
            for pulse in (SLOW, FAST):
                results = {p["v"]: p["passes"] for p in found if p["band"] == b and p["mhz"] == pulse[0]}
                lowest = line.lowest_passing(results)
                if lowest is None:
                    print(f"band {b} passes no {pulse[0]} MHz {pulse[1]} % pulse at {sorted(results)} V")
                else:
                    print(f"pass_vmin_b{b}_{pulse[0]}_v = {lowest:.3f}")
        if gaps is not None:
            print(f"kdl_ns_per_v = {kdl * 1e9:.3f}")
            print(f"drift_pct = {line.drift(duties):.2f}")
            print(f"duty_ck0_pct = {duties[0]:.2f}")
            print(f"duty_ck8_pct = {duties[8]:.2f}")
            print(f"power_mw = {power * 1e3:.3f}")
    print(f"sim_minutes = {minutes:.2f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.SimError, wave.MeasureError, raw.RawError, StopIteration) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
