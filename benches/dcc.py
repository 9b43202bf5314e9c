#!/usr/bin/env python3
"""Bench dcc: the corrector and its detector on transistors, trimmed by the SAR."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from khutap import dcc, deck, raw, wave  # noqa: E402

BAND = 1                 # line band during the trim (the loop keeps 1 or 2)
CAL_CYCLES = 12          # a trial code from its operating point, as the loop's calibration
READ_CYCLES = 4          # means and swing over the last four
OFS_SPAN = 0.02          # offset searched over +-20 mV: past 0.5 % (18.9 mV at 1.89 V)
OFS_STEPS = 11           # 20 uV resolution; the +-40 mV search's points less its second
OFS_STROBE = 4e-9        # strobe period; in the trials the first comes at 4 ns
OFS_FIRST = 0.5e-9       # offset runs: the deck sits at its operating point until the first strobe
STROBE = 2e-9            # strobe high time; ddec is read 0.8 ns after it falls
FINE_STEPS = 250         # steps of T/250: at T/50 ckout read 0.26 % wide at ss_hot (bench-timestep-duty.md)
POINT_CYCLES = 10        # curve points: each from its own operating point
FLIP_CYCLES = 8          # runt deck: cycles between pol flips
LOOP_CAP = "W=30 L=30 MF=2"  # ~3.6 pF on vstart, the line's vctrl in the trim; C_loop is 4.1 pF


def nodes_of(line):
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if words[0][0].lower() == "x":
        return plain[:-1]
    return plain[:2]


SUPPLIES = {"vdd", "vss", "0"}
BAND_PINS = {"bt0", "bt1", "bt2"}
STAGE_NODE = re.compile(r"^(in|ck\d|[ab]\d|x[abdt]\d_.*)$")   # the signal path's named nets
CORE = re.compile(r"^(in|a0|b0|x[abdt]0_.*)$")                  # stage 1's cells, dummy and tap
LOAD = re.compile(r"^(a1|x[ad]1_.*)$")                           # stage 2's first cell and dummy: b0's load


def line_input_stage(netlist):
    """The vcdl's input stage with its own load, cut from the block as simulated, hierarchical
    or extracted flat: the bias (everything joined to vctrl off the signal path), every device
    on stage 1's nets, stage 2's first cell whole, and the wiring capacitors on the nets kept,
    their far ends on vss, so ck0 sees the line's own load."""
    _, lines = deck.subckt(netlist, "vcdl", "$SIGNOFF_NETLIST")
    devices = [line for line in lines if line[0].lower() != "c"]
    caps = [line for line in lines if line[0].lower() == "c"]
    bias_nodes, kept = {"vctrl"}, []
    grown = True
    while grown:
        found = [line for line in devices if line not in kept and bias_nodes & set(nodes_of(line))
                 and not any(STAGE_NODE.match(n) for n in nodes_of(line))]
        kept += found
        bias_nodes |= {n for line in found for n in nodes_of(line)} - SUPPLIES
        grown = bool(found)
    if not kept:
        raise deck.SimError("vcdl: no device on vctrl")
    for line in devices:
        inner = [n for n in nodes_of(line) if n not in SUPPLIES | bias_nodes | BAND_PINS]
        if line not in kept and inner and (any(CORE.match(n) for n in inner)
                                           or all(LOAD.match(n) for n in inner)):
            kept.append(line)
    nodes = {n for line in kept for n in nodes_of(line)}
    missing = {"in", "a0", "b0", "ck0", "a1"} - nodes
    if missing:
        raise deck.SimError(f"vcdl: the input stage has no net {', '.join(sorted(missing))}")
    inside = nodes | SUPPLIES | BAND_PINS | {"vctrl", "ck0"}
    wires = []
    for line in caps:
        words = line.split()
        ends = words[1:3]
        if not any(n in inside and n not in SUPPLIES for n in ends):
            continue
        # far end off the cut: on vss
        wires.append(" ".join([words[0], *[n if n in inside else "vss" for n in ends], *words[3:]]))
    return "\n".join([".subckt line_in in ck0 vctrl bt2 bt1 bt0 vdd vss", *kept, *wires, ".ends line_in"])


def head(title, netlist_text):
    return [f"* dcc bench: {title}", f'.include "{deck.env("SIGNOFF_HEADER")}"',
            f'.include "{deck.env("SIGNOFF_NETLIST")}"', line_input_stage(netlist_text),
            ".options klu method=trap", "vdd vdd 0 {vdd}", "vss vss 0 0", "vam_dcc vdd vdd_dcc 0",
            "xrx ckin ckrx vdd vss rx",
            "xdiv ckrx vss clk_ctl vdd vss div8",
            "xdcc ckrx ckd pol t7 t6 t5 t4 t3 t2 t1 t0 vdd_dcc vss dcc", "xref vlo vtest vstart vdd vss dcc_ref",
            "xline ckd ck0 vstart bt2 bt1 bt0 vdd vss line_in",
            f"xcl vstart vss sky130_fd_pr__cap_mim_m3_1 {LOOP_CAP}",
            "* wire loads between blocks, as in blocks/khutap.spice",
            "cwckrx ckrx vss 8f", "cwckd ckd vss 5f", "cwck0 ck0 vss 8f", "cwvc vstart vss 15f",
            "cvlo vlo vss 5f"] + [line for k, bit in deck.thermometer(BAND).items()
                                  for line in deck.control(k, [(0, bit)])]


def static_pins(values):
    """Pins the SAR or a point sets: a DC source through 1 kohm (alter moves it)."""
    lines = []
    for pin, value in values.items():
        lines += [f"vc_{pin} {pin}_drv 0 dc {value}", f"rc_{pin} {pin}_drv {pin} {deck.CONTROL_R}"]
    return lines


def code_pins(pol):
    """pol from the value given, t7..t0 from the parameter code; through 1 kohm."""
    lines = [f"vc_pol pol_drv 0 {pol}", f"rc_pol pol_drv pol {deck.CONTROL_R}"]
    for b in range(8):
        lines += [f"vc_t{b} t{b}_drv 0 {{(floor(code/{1 << b})-2*floor(code/{2 << b}))*vdd}}",
                  f"rc_t{b} t{b}_drv t{b} {deck.CONTROL_R}"]
    return lines


def trim_deck(folder, netlist, fin, duty, vdd):
    """The SAR trim in one ngspice run, so one mismatch draw: the detector's comparator offset
    first, by bisection with its filters on DC (clock stopped, sources in series with ckout and
    ckoutb), then each trial code from its own operating point, decided as the detector decides
    at DC: mean(ckout) - mean(ckoutb) against that offset."""
    period = 1 / fin
    width = duty / 100 * period - deck.EDGE
    lines = head("SAR trim, then the output duty", netlist)
    # loaded as the offset search runs: clock stopped, first strobe early; alter starts the trials
    lines += [f".param run=0 code=0 pl=0 xo=0 xob=0 sd={OFS_FIRST:.3e}",
              f"vck ckin_src 0 pulse(0 {{vdd*run}} 0 {deck.EDGE:.3e} {deck.EDGE:.3e} {width:.6e} {period:.6e})",
              "rck ckin_src ckin 50", *code_pins("{pl*vdd}")]
    lines += ["xob ck0 ckout ckoutb vdd vss obuf", "cl ckout vss 250f",
              "* zero while trimming; set the filters' DC for the offset bisection",
              "vxo dout ckout dc {xo}", "vxob doutb ckoutb dc {xob}",
              "xdd dout doutb vstart vlo vstart vss strobe ddec vdec vdd vss dutydet",
              f"vc_strobe strobe_drv 0 pulse(0 {{vdd}} {{sd}} {deck.CONTROL_EDGE:.3e} "
              f"{deck.CONTROL_EDGE:.3e} {STROBE:.3e} {OFS_STROBE:.3e})",
              f"rc_strobe strobe_drv strobe {deck.CONTROL_R}", ".save v(ckout) v(ckoutb) v(ddec) i(vam_dcc)"]
    # source stepping first: at ff_cold gmin stepping took 9.9 s an op, source stepping 5.5 (dcc-trim-op.md)
    lines += [".options gminsteps=0"]
    # let const.X sets only a vector that const already holds; a kept plot slows the runs after it
    # ngspice's own fallback transient op (100 ns steps, 10 us) hung at ff_cold, sample 5, once the
    # line's tap grew; 1 ns for 1 us, iteration and source stepping as before (dcc-trim-op-hang.md)
    c = [".control", "set num_threads=1", "optran 1 0 1 1n 1u 0", "set filetype=binary", "setplot const",
         *[f"let {name} = 0" for name in ("vo0", "vob0", "mid", "dm", "dd", "sw")],
         "* comparator offset: clock stopped, filters on vdd/2 +- dv/2",
         "op", "let const.vo0 = v(ckout)", "let const.vob0 = v(ckoutb)", "setplot const", "destroy all",
         "echo \"rest ckout $&vo0 ckoutb $&vob0\"", f"let lo = {-OFS_SPAN:.4f}", f"let hi = {OFS_SPAN:.4f}"]
    read_at = OFS_FIRST + OFS_STROBE + STROBE + 0.8e-9
    for _ in range(OFS_STEPS):
        c += ["setplot const", "let mid = (lo + hi) / 2",
              f"let xa = {vdd / 2:.5f} + mid / 2 - vo0", f"let xb = {vdd / 2:.5f} - mid / 2 - vob0",
              "alter vxo dc = $&xa", "alter vxob dc = $&xb",
              f"tran 20p {read_at + 0.2e-9:.4e}", f"meas tran qd find v(ddec) at={read_at:.4e}",
              f"if qd gt {vdd / 2:.4f}", "let const.hi = const.mid", "else", "let const.lo = const.mid", "end",
              "setplot const", "destroy all"]
    c += ["setplot const", "let vos = (lo + hi) / 2", "let vos_mv = 1000 * vos", 'echo "offset_mv $&vos_mv"',
          "* clock on, strobe as in the trials: alter, as a reset re-reads the deck",
          "alter vxo dc = 0", "alter vxob dc = 0",
          deck.alter_pulse("vck", [0, vdd, 0, deck.EDGE, deck.EDGE, width, period]),
          deck.alter_pulse("vc_strobe", [0, vdd, OFS_STROBE, deck.CONTROL_EDGE, deck.CONTROL_EDGE, STROBE, OFS_STROBE]),
          "let sar_code = 0", "let sar_pol = 0"]
    hi, lo = 0.8 * vdd, 0.2 * vdd
    stop = CAL_CYCLES * period
    read_from = (CAL_CYCLES - READ_CYCLES) * period

    def pins(code, pol):
        """The code and pol pins by alter: a reset re-reads the kit's models (~4 s a trial)."""
        return [f"let pin = {vdd:.4f} * {pol}", "alter vc_pol dc = $&pin"] + [
            line for b in range(8) for line in
            (f"let pin = {vdd:.4f} * (floor({code} / {1 << b}) - 2 * floor({code} / {2 << b}))", f"alter vc_t{b} dc = $&pin")]

    def trial(k, code_expr):
        return ["setplot const", f"let trial = {code_expr}", *pins("trial", "sar_pol"),
                f"tran {period / 50:.4e} {stop:.6e} 0 {period / FINE_STEPS:.4e}",
                f"write trial{k}.raw v(ckout) i(vam_dcc)",
                f"meas tran mo avg v(ckout) from={read_from:.6e} to={stop:.6e}",
                f"meas tran mob avg v(ckoutb) from={read_from:.6e} to={stop:.6e}",
                f"meas tran ckmax max v(ckout) from={read_from:.6e} to={stop:.6e}",
                f"meas tran ckmin min v(ckout) from={read_from:.6e} to={stop:.6e}",
                "let const.dm = 1000 * (mo - mob)", "let const.dd = (mo - mob) gt const.vos",
                f"let const.sw = (ckmax gt {hi:.4f}) and (ckmin lt {lo:.4f})", "setplot const", "destroy all",
                f'echo "sar {k} code $&trial pol $&sar_pol ddec $&dd swing $&sw"', f'echo "mean {k} $&dm"']
    c += trial(0, "0")
    # a duty below 50 % (plus the offset) widens: pol 1
    c += ["let start = dd", "if start eq 0", "let sar_pol = 1", "end"]
    for k in range(1, 9):
        c += trial(k, f"sar_code + {1 << (8 - k)}")
        c += ["if (dd eq start) and (sw eq 1)", "let sar_code = trial", "end"]
    # the duty is read on the trimmed code's own trial; code 0 at pol 1 is the one never tried
    c += ['echo "trimmed code $&sar_code pol $&sar_pol"',
          "if (sar_code eq 0) and (sar_pol eq 1)",
          *pins("0", "1"),
          f"tran {period / 50:.4e} {stop:.6e} 0 {period / FINE_STEPS:.4e}",
          "write trial9.raw v(ckout) i(vam_dcc)", "end", "rusage all", ".endc", ".end"]
    path = folder / "trim.sp"
    path.write_text("\n".join(lines + c) + "\n")
    return path, read_from, stop


def curve_deck(folder, netlist, fin, duty, pol, codes, name, fine=False):
    """One transient a code, each from its own operating point; the code bits are parameters.
    fine: steps of at most T/250, for the few ps between the pols at code 0."""
    period = 1 / fin
    lines = head(f"s against code, pol {pol}", netlist) + deck.clock("ck", "ckin", fin, duty)
    lines += [".param code=0", *code_pins("{vdd}" if pol else "0")]
    lines += [".control", "set filetype=binary"]
    step = f"tran {period / 50:.4e} {POINT_CYCLES * period:.6e}" + (f" 0 {period / FINE_STEPS:.4e}" if fine else "")
    lines += deck.points([{"code": code} for code in codes], step, name, "v(ckd) v(ckrx) i(vam_dcc)")
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def runt_deck(folder, netlist, fin):
    """Code 0, 50 % input, pol flipped with the clock running, at four phases of the clock."""
    period = 1 / fin
    lines = head("pol flips at code 0", netlist) + deck.clock("ck", "ckin", fin, 50)
    lines += static_pins({f"t{b}": 0 for b in range(8)})
    flips, level = [(0, 0)], 0
    for k in range(1, 5):
        level = 1 - level
        flips.append((k * FLIP_CYCLES * period + (k - 1) * period / 4, level))
    lines += deck.control("pol", flips)
    stop = 5 * FLIP_CYCLES * period + period
    lines += [f".tran {period / 50:.4e} {stop:.6e}", ".control", "set filetype=binary", "run",
              "write runt.raw v(ckd) v(ck0)", ".endc", ".end"]
    path = folder / "runt.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, flips[1][0] - 3 * period


def widths(folder, name, count, fin, vdd, lost_ok=False):
    """High time out and in at each point; with lost_ok, None where the output no longer toggles."""
    period = 1 / fin
    out, power = [], []
    for index in range(count):
        plot = raw.last(folder / f"{name}{index}.raw")
        start, stop = (POINT_CYCLES - 5) * period, POINT_CYCLES * period
        try:
            w_out, _ = dcc.high_time(plot.time, plot["v(ckd)"], vdd / 2, start, stop)
        except wave.MeasureError:
            if not lost_ok or index == 0:
                raise
            out.append(None)
            power.append(np.nan)
            continue
        w_in, _ = dcc.high_time(plot.time, plot["v(ckrx)"], vdd / 2, start, stop)
        inside = plot.time >= start
        power.append(np.mean(plot["i(vam_dcc)"][inside]) * vdd)
        out.append((w_out, w_in))
    return out, power


def trim(folder, netlist, fin, duty, vdd):
    """The SAR trim as the logic runs it, on this run's mismatch draw."""
    path, begin, stop = trim_deck(folder, netlist, fin, duty, vdd)
    minutes = deck.run(path, folder / "trim.log", folder / "trial8.raw")
    log = (folder / "trim.log").read_text()
    steps = dcc.sar_record(log)
    code, pol = dcc.sar_replay(steps)
    own = dcc.trial_of(steps, code, pol)
    own = 9 if own is None else own
    read = folder / f"trial{own}.raw"
    if not read.is_file():
        raise deck.SimError(f"ngspice wrote no {read.name} for code {code} pol {pol}")
    said = re.search(r"^trimmed code (\d+) pol ([01])\s*$", log, re.M)
    if not said or (int(said[1]), int(said[2])) != (code, pol):
        raise wave.MeasureError(f"the deck's SAR ended on {said and said.groups()}, the record on {(code, pol)}")
    offset = re.search(r"^offset_mv (\S+)\s*$", log, re.M)
    means = {int(k): float(v) for k, v in re.findall(r"^mean (\d) (\S+)\s*$", log, re.M)}
    if not offset or len(means) != 9:
        raise wave.MeasureError("the trim log lacks the comparator offset or a trial's mean")
    vos = float(offset[1])
    if abs(vos) > 0.95 * OFS_SPAN * 1e3:
        raise wave.MeasureError(f"comparator offset {vos:.2f} mV at the edge of the +-{OFS_SPAN * 1e3:.0f} mV search")
    for k, trial, p, d, s in steps:
        # mean(ckout) - mean(ckoutb) is vdd (2 duty - 1) for full swings
        print(f"sar step {k}: code {trial} pol {p}: ckout - ckoutb {means[k]:.2f} mV "
              f"(~{50 + means[k] / (20 * vdd):.2f} %), ddec {d}, swing {s}")
    plot = raw.last(read)
    rises = wave.edges(plot.time, plot["v(ckout)"], vdd / 2)
    falls = wave.edges(plot.time, plot["v(ckout)"], vdd / 2, rising=False)
    print(f"det_offset_mv = {vos:.3f}")
    print(f"det_offset_pct = {vos / (20 * vdd):.4f}")
    print(f"trim_code = {code}")
    print(f"trim_pol = {pol}")
    print(f"duty_trial = {own}")
    print(f"duty_pct = {wave.duty(rises, falls, begin, stop):.3f}")
    inside = plot.time >= begin
    print(f"power_dcc_mw = {np.mean(plot['i(vam_dcc)'][inside]) * vdd * 1e3:.4f}")
    print(f"trim_minutes = {minutes:.2f}")
    return 0


def curve(folder, netlist, fin, duty, vdd):
    """s against code at both pol, the largest step, the pol gap at code 0, the pol-flip runt."""
    period = 1 / fin
    minutes = 0.0
    # s against code: every eighth code at pol 1, then every code of the steepest eighth
    coarse = list(range(0, 256, 8)) + [255]
    path = curve_deck(folder, netlist, fin, duty, 1, coarse, "coarse")
    minutes += deck.run(path, folder / "coarse.log", folder / f"coarse{len(coarse) - 1}.raw")
    found, power = widths(folder, "coarse", len(coarse), fin, vdd, lost_ok=True)
    # a code whose widening outgrows the low phase loses the pulse; the curve ends before it
    coarse, found, lost = dcc.until_lost(coarse, found)
    s1 = dcc.slimming({c: w for c, (w, _) in zip(coarse, found)}, 1)
    steepest = max(range(len(coarse) - 1), key=lambda i: s1[coarse[i + 1]] - s1[coarse[i]])
    fine = list(range(coarse[steepest] + 1, coarse[steepest + 1]))
    path = curve_deck(folder, netlist, fin, duty, 1, fine, "fine")
    minutes += deck.run(path, folder / "fine.log", folder / f"fine{len(fine) - 1}.raw")
    more, _ = widths(folder, "fine", len(fine), fin, vdd)
    s1_all = dcc.slimming({**{c: w for c, (w, _) in zip(coarse, found)},
                           **{c: w for c, (w, _) in zip(fine, more)}}, 1)
    lsb, rising = dcc.largest_step(s1_all)
    # pol 0 carries the wide phase when the input is above 50 %
    path = curve_deck(folder, netlist, fin, 100 - duty, 0, [0, 255], "pol0")
    minutes += deck.run(path, folder / "pol0.log", folder / "pol01.raw")
    ends, _ = widths(folder, "pol0", 2, fin, vdd, lost_ok=True)
    s0 = dcc.slimming({0: ends[0][0], 255: ends[1][0]}, 0) if ends[1] is not None else None
    w0_pol0 = ends[0][0] - ends[0][1]
    # the pol boundary: both pols at code 0, same input; T/50 steps read it 10 ps off (dcc-pol-gap.md)
    same = []
    for p in (0, 1):
        path = curve_deck(folder, netlist, fin, duty, p, [0], f"same{p}_", fine=True)
        minutes += deck.run(path, folder / f"same{p}_.log", folder / f"same{p}_0.raw")
        same += widths(folder, f"same{p}_", 1, fin, vdd)[0]
    gap = same[1][0] - same[0][0]
    w0_pol1 = same[1][0] - same[1][1]
    for c in sorted(s1_all):
        print(f"s pol 1 code {c}: {s1_all[c] * 1e12:.2f} ps")
    if lost is None:
        print(f"smax_pol1_ps = {s1[255] * 1e12:.2f}")
    else:
        print(f"note: pol 1 loses the pulse from code {lost}; s is read below it")
        print(f"pulse_lost_code_pol1 = {lost}")
    if s0 is not None:
        print(f"smax_pol0_ps = {s0[255] * 1e12:.2f}")
    else:
        print("note: pol 0 loses the pulse at code 255 (60 % in)")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"lsb_segment = {coarse[steepest]}")
    print(f"monotonic = {int(rising)}")
    print(f"s0_pol1_ps = {w0_pol1 * 1e12:.2f}")
    print(f"s0_pol0_ps = {-w0_pol0 * 1e12:.2f}")
    print(f"s0_gap_ps = {gap * 1e12:.2f}")
    print(f"s0_ps = {abs(gap) * 1e12:.2f}")
    if 128 in coarse:
        print(f"power_dcc_code128_mw = {power[coarse.index(128)] * 1e3:.4f}")

    # pol flipped at code 0 with the clock running
    path, begin = runt_deck(folder, netlist, fin)
    minutes += deck.run(path, folder / "runt.log", folder / "runt.raw")
    plot = raw.last(folder / "runt.raw")
    keep = plot.time >= begin
    extra = 0
    for node in ("v(ckd)", "v(ck0)"):
        rises = wave.edges(plot.time[keep], plot[node][keep], vdd / 2)
        falls = wave.edges(plot.time[keep], plot[node][keep], vdd / 2, rising=False)
        extra = max(extra, dcc.extra_edges(rises, falls, period))
    print(f"runt_edges = {extra}")
    print(f"curve_minutes = {minutes:.2f}")
    return 0


def main():
    folder = Path(deck.env("SIGNOFF_DIR")).resolve()
    fin = float(deck.env("SIGNOFF_FIN_MHZ")) * 1e6
    duty = float(deck.env("SIGNOFF_DUTY_IN"))
    vdd = float(deck.env("SIGNOFF_VDD"))
    netlist = Path(deck.env("SIGNOFF_NETLIST")).read_text()
    run = curve if sys.argv[1:] == ["--curve"] else trim
    if sys.argv[1:] not in ([], ["--curve"]):
        raise SystemExit("usage: benches/dcc.py [--curve]")
    return run(folder, netlist, fin, duty, vdd)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.SimError, raw.RawError, wave.MeasureError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
