"""Pieces of ngspice decks that khutap's bench scripts share: stimulus, control drivers, the
level above with one ammeter a block, and running ngspice.

Stimulus follows the specification: the input clock comes from a 50 ohm source with 80 ps
edges (10-90 %, so a 100 ps full ramp), control pins from PWL sources with 100 ps edges
through 1 kohm, as the logic's drivers would.
"""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "khutap.spice"
EDGE = 100e-12  # full ramp of an 80 ps (10-90 %) edge
CONTROL_EDGE = 100e-12
CONTROL_R = "1k"


class SimError(RuntimeError):
    """ngspice failed, or its log shows an error."""


def clock(name, node, fin_hz, duty_pct, delay=0.0):
    """An ideal pulse behind 50 ohm: the bench's signal generator. Its 50 % crossings are
    duty_pct of the period apart."""
    period = 1.0 / fin_hz
    width = duty_pct / 100 * period - EDGE
    return [f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})",
            f"r{name} {node}_src {node} 50"]


def control(node, steps):
    """A control pin driven through 1 kohm from a PWL with 100 ps edges.

    steps: a list of (time_s, level) with level 0 or 1, the first at time 0.
    """
    points = []
    for index, (at, level) in enumerate(steps):
        volts = "{vdd}" if level else "0"
        if index:
            points.append(f"{at:.6e} {points[-1].split()[1]}")
            at += CONTROL_EDGE
        points.append(f"{at:.6e} {volts}")
    return [f"vc_{node} {node}_drv 0 pwl({' '.join(points)})", f"rc_{node} {node}_drv {node} {CONTROL_R}"]


def thermometer(band):
    """The band code 0..3 as bt2, bt1, bt0 (000, 001, 011, 111)."""
    if band not in range(4):
        raise ValueError(f"band {band} is not 0..3")
    return {"bt2": int(band >= 3), "bt1": int(band >= 2), "bt0": int(band >= 1)}


def band_params(band):
    """The band code as the parameters b0..b2 of a deck whose bt pins follow them."""
    code = thermometer(band)
    return {f"b{k}": code[f"bt{k}"] for k in range(3)}


def points(sets, analyses, name, saves):
    """Control lines that run one analysis a point, each from its own operating point: the
    point's parameters, a reset, the analysis, then NAME<index>.raw with saves.
    sets: one dict of parameter values a point; analyses: one string, or one a point."""
    lines = []
    for index, values in enumerate(sets):
        lines += [f"alterparam {key} = {value}" for key, value in values.items()]
        lines += ["reset", analyses if isinstance(analyses, str) else analyses[index],
                  f"write {name}{index}.raw {saves}"]
    return lines


def header_lines(top):
    """The includes of a deck: models and corner, the ten blocks, and its own copy of the top
    (each deck keeps its own, so every deck left in the run folder can be run again as it is)."""
    return [f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"',
            f'.include "{top}"']


def instance(top_ports, instances):
    """The metered top, with every port on a node of the same name and each block's supply
    through its own 0 V ammeter."""
    lines = [f"xk {' '.join(top_ports)} " + " ".join(f"vdd_{one}" for one in instances) + " khutap_metered"]
    lines += [f"vam_{one} vdd vdd_{one} 0" for one in instances]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "cl ckout vss 250f"]
    return lines


def controls(period, band, extra, bands="fixed", trim="fixed", cycles=320):
    """Every control pin of the top, static but for those in extra (pin: steps). With
    bands="param" the band pins follow the deck parameters b0, b1, b2 (0 or 1) instead, and
    with trim="param" the trim pins t0..t7 follow c0..c7. Strobes run to cycles."""
    pins = {"pol": 0, **{f"t{k}": 0 for k in range(8)}, **{f"s{k}": 0 for k in range(6)},
            "preset": 0, "psel": 0, "start": 0, "wsel": 0}
    if bands == "param":
        lines = [f"vc_bt{k} bt{k}_drv 0 {{b{k}*vdd}}" for k in range(3)]
        lines += [f"rc_bt{k} bt{k}_drv bt{k} {CONTROL_R}" for k in range(3)]
    else:
        pins |= thermometer(band)
        lines = []
    if trim == "param":
        for k in range(8):
            pins.pop(f"t{k}")
            lines += [f"vc_t{k} t{k}_drv 0 {{c{k}*vdd}}", f"rc_t{k} t{k}_drv t{k} {CONTROL_R}"]
    for pin, level in pins.items():
        lines += control(pin, extra.get(pin, [(0, level)]))
    # div8 out of reset after two cycles; strobe for the detector every 64 cycles.
    lines += control("rst_n", [(0, 0), (2 * period, 1)])
    strobes = [(0, 0)]
    for k in range(1, int(cycles // 64) + 1):
        strobes += [(k * 64 * period, 1), (k * 64 * period + 2e-9, 0)]
    lines += control("strobe", extra.get("strobe", strobes))
    return lines


def top_text():
    return TOP.read_text()


def subckt(text, name, where):
    """A .subckt's ports and its device lines (continuations joined, comments out); where names
    the text for the error."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise SimError(f"{where} has no .subckt {name}")
    body = match[1].replace("\n+", " ").split("\n")
    return body[0].split(), [line for line in body[1:] if line.strip() and not line.lstrip().startswith("*")]


def metered_top(drop=(), name="khutap_metered"):
    """The level above with each block on its own supply pin vdd_<instance>, for one ammeter
    a block in the deck, and with the instances in drop left out. Returns (text, instances)."""
    text = top_text()
    match = re.search(r"(?ims)^\.subckt\s+khutap_analog\b(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise SimError(f"{TOP}: no .subckt khutap_analog")
    body = match[1].replace("\n+", " ")
    lines = body.split("\n")
    head, rest = lines[0].split(), lines[1:]
    instances, kept = [], []
    for line in rest:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() in drop:
            continue
        if words[0][0].lower() == "x":
            if words[-3] != "vdd":
                raise SimError(f"{TOP}: instance {words[0]} does not end in 'vdd vss CELL'")
            words[-3] = f"vdd_{words[0]}"
            instances.append(words[0])
        kept.append(" ".join(words))
    ports = head + [f"vdd_{one}" for one in instances]
    return "\n".join([f".subckt {name} " + " ".join(ports), *kept, f".ends {name}", ""]), instances


def ports_of_top():
    text = top_text().replace("\n+", " ")
    match = re.search(r"(?im)^\.subckt\s+khutap_analog\s+(.*)$", text)
    return match[1].split()


FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                    r"no such command|Too (few|many) parameters|could not find a valid modelname")
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!")
# held decks' operating point: the default one stalled after a reset at ff_cold, 20 ns left the
# corrector's followers unsettled (doc/notes/loop-calibration-op-hang.md)
OPTRAN = "optran 0 0 0 1n 1u 0"


def reversals(text):
    """How far back each of the Icarus shim's time reversals went, seconds."""
    return [float(a) - float(b) for a, b in REVERSAL.findall(text)]


def failures(text, shim_step=None):
    """The lines of an ngspice log that fail its run. With shim_step: where the run got to its
    end and every error is the Icarus shim's time reversal by no more than shim_step (ngspice
    took back part of a step after the logic had advanced; loop-cosim-time-reversal.md), none."""
    lines = text.split("\n")
    bad = [line for line in lines if FAILED.search(line)]
    if shim_step is None:
        return bad
    errors = [line for line in lines if FAILED.search(line) or "Error:" in line]
    back = reversals(text)
    if back and "Simulation executed" in text and len(errors) == len(back) and max(back) <= shim_step:
        return []
    return errors


def run(deck_path, log_path, raw_path=None, shim_step=None):
    """Run ngspice in batch mode on a deck; raise SimError where it fails. Returns minutes.
    A run is bounded by its deck's length and signoff's minutes, never by seconds here.
    shim_step: the largest time reversal of the Icarus shim let pass (see failures)."""
    started = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                              stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    bad = failures(text, shim_step)
    if done.returncode or bad:
        raise SimError(f"ngspice failed on {deck_path.name} (exit {done.returncode}): {bad[:3]}; see {log_path}")
    if raw_path is not None and not Path(raw_path).is_file():
        raise SimError(f"ngspice wrote no {raw_path}")
    back = reversals(text)
    if back:
        print(f"note: the logic's shim reported {len(back)} time reversals of at most {max(back) * 1e12:.2f} ps")
    return (time.monotonic() - started) / 60


def op_options(folder, name, lines, setup):
    """`.options gminsteps=0` where gmin stepping fails on the deck's first operating point:
    at ff_cold it failed at every point, 29 s of a 33 s op, where source stepping alone took 4
    (doc/notes/model-block-minutes.md); where it converges the op stays ngspice's own."""
    path = folder / f"{name}_op.sp"
    path.write_text("\n".join([*lines, ".control", "set num_threads=1", *setup, "op", ".endc", ".end"]) + "\n")
    minutes = run(path, folder / f"{name}_op.log")
    return gmin_options(name, folder / f"{name}_op.log"), minutes


def gmin_options(name, log_path):
    """[".options gminsteps=0"] where the op in an ngspice log reached source stepping or the
    transient op, else []."""
    text = Path(log_path).read_text(errors="replace")
    if "Starting source stepping" in text or "Transient op started" in text:
        print(f"{name}: gmin stepping failed on the first op; source stepping first")
        return [".options gminsteps=0"]
    return []


def alter_pulse(source, values):
    """The control line that sets a pulse source's vector."""
    return f"alter @{source}[pulse] = [ " + " ".join(f"{x:.6e}" for x in values) + " ]"


def env(name, default=None):
    """An environment variable that signoff sets; $SIGNOFF_NETLIST gives merged_netlist's copy."""
    value = os.environ.get(name, default)
    if value is None:
        raise SimError(f"${name} is not set: run this bench through signoff (see README)")
    if name == "SIGNOFF_NETLIST":
        return str(merged_netlist(Path(value), Path(env("SIGNOFF_HEADER"))))
    return value


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FINGER = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise SimError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def merge_fingers(text):
    """Each .subckt's transistors that share drain, gate, source, bulk, model and size, as one
    device with m=N and the mean of their junction areas and perimeters (junction charge is
    linear in both, so the sum is kept). Magic writes every finger of a device as its own line:
    the extracted vcdl's 265 devices become 165, 19 % off a whole-deck point at ff_cold."""
    out, groups = [], {}
    for line in text.replace("\n+", " ").split("\n"):
        match = FINGER.match(line.strip())
        if match:
            drain, gate, source, bulk, model, rest = match.groups()
            params = dict(word.split("=", 1) for word in rest.split())
            if set(params) - {"ad", "as", "pd", "ps", "w", "l"}:
                out.append(line)  # m, mult, nf or sa/sb: left as written
                continue
            ad, as_, pd, ps = (spice_number(params.get(key, "0")) for key in ("ad", "as", "pd", "ps"))
            if source < drain:
                drain, source, ad, as_, pd, ps = source, drain, as_, ad, ps, pd
            key = (drain, gate, source, bulk, model, params["w"], params["l"])
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((ad, as_, pd, ps))
            continue
        out.append(line)
    lines = []
    for index, item in enumerate(out):
        if isinstance(item, str):
            lines.append(item)
            continue
        drain, gate, source, bulk, model, width, length = item
        areas = groups[item]
        count = len(areas)
        ad, as_, pd, ps = (sum(one[k] for one in areas) / count for k in range(4))
        lines.append(f"Xf{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}" + (f" m={count}" if count > 1 else ""))
    return "\n".join(lines)


def merged_netlist(path, header):
    """path's text with merge_fingers, written beside it once. Mismatch runs keep every finger:
    the kit draws each device's offset once, with a sigma from its own w and l, and a merged
    device would draw one offset for N fingers."""
    if re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header.read_text()):
        return path
    merged = path.with_name(path.stem + "_merged" + path.suffix)
    if merged.is_file() and merged.stat().st_mtime >= path.stat().st_mtime:
        return merged
    text = path.read_text()
    fewer = merge_fingers(text)
    if fewer.count("\n") == text.replace("\n+", " ").count("\n"):
        return path  # nothing drawn: no copy
    merged.write_text(fewer)
    return merged
