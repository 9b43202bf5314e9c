"""khutap_ctl in closed loop with the phase-domain plant: the bench's loop and checks."""

import json
import os
import random
from pathlib import Path

from cocotb.triggers import Timer

from model.params import Params
from model.plant import Plant

HALF_NS = 5                       # clk_ctl at 100 MHz; the plant sets the real rate
OUTS = ["pol", "t", "bt", "s", "preset", "psel", "start", "wsel", "strobe",
        "locked", "trim_fail", "no_band", "state"]
OFF, PRESET, BAND, TRIM, ACQ, TRACK, MIN = range(7)
LOCK_BUDGET = 1000                # clk_ctl cycles: 8000 input cycles
LATE = 40                         # clk_ctl cycles: loss of lock seen within two blocks of 16 reads
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_cases.json"))


def record(name, ok, **figures):
    """Case verdict and figures, kept for the runner."""
    if os.environ.get("LOGIC_TRACE") and Loop.last is not None:
        rows = ["state locked locked_true err_ps duty_pct vctrl_v"]
        rows += [f"{r[0]} {r[1]} {r[2]} {r[3] * 1e12:.1f} {r[4]:.2f} {r[5]:.3f}" for r in Loop.last.trace]
        Path(os.environ["LOGIC_TRACE"], f"{name}.txt").write_text("\n".join(rows) + "\n")
    done = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
    done[name] = {"pass": bool(ok), **figures}
    RESULTS.write_text(json.dumps(done, indent=1))
    text = " ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in figures.items())
    print(f"case {name} {'pass' if ok else 'FAIL'} {text}", flush=True)
    assert ok, name


class Loop:
    last = None

    def __init__(self, dut, fin_mhz, duty, params=None, dither=False, seed=1):
        Loop.last = self
        self.dut = dut
        self.params = params or Params.nominal()
        self.p = Plant(self.params, fin_hz=fin_mhz * 1e6, duty_pct=duty, seed=seed)
        self.rng = random.Random(seed)
        self.dither = dither
        self.force_q = None       # pattern in place of the sampled taps
        self.blind = False        # ddec holds its side while the line is dead
        self.blind_side = None
        self.writes = []
        self.o = {}
        self.obs = {}
        self.n = 0
        self.h = {k: getattr(dut, k) for k in OUTS}
        self.trace = []

    async def start(self):
        d = self.dut
        d.clk_ctl.value = 0
        d.rst_n.value = 0
        for name in ("q", "qe", "ql", "ddec", "vdec", "addr", "wdata", "wen"):
            getattr(d, name).value = 0
        await Timer(HALF_NS, unit="ns")
        for _ in range(2):
            d.clk_ctl.value = 1
            await Timer(HALF_NS, unit="ns")
            d.clk_ctl.value = 0
            await Timer(HALF_NS, unit="ns")
        d.rst_n.value = 1

    def write(self, addr, data):
        self.writes.append((addr, data))

    async def read(self, addr):
        self.dut.addr.value = addr
        await Timer(1, unit="ns")
        return int(self.dut.rdata.value)

    async def cycle(self, clock=True):
        """One clk_ctl cycle: outputs after the rising edge drive the plant for eight input
        cycles; its observations reach the inputs half a cycle later."""
        d = self.dut
        if clock:
            d.clk_ctl.value = 1
        await Timer(HALF_NS, unit="ns")
        o = {k: int(h.value) for k, h in self.h.items()}
        band = bin(o["bt"]).count("1")
        self.p.drive(pol=o["pol"], trim=o["t"], band=band, phase=o["s"], preset=o["preset"],
                     psel=o["psel"], start=o["start"], wsel=o["wsel"], strobe=o["strobe"])
        obs = self.obs = self.p.step(8)
        q = list(obs["q"])
        if self.dither:
            self._dither(q)
        if self.force_q is not None:
            q = list(self.force_q)
        ddec = obs["ddec"]
        if self.blind and self.dead():
            ddec = self.blind_side
        d.q.value = sum(bit << k for k, bit in enumerate(q))
        d.qe.value = obs["qe"]
        d.ql.value = obs["ql"]
        d.ddec.value = ddec
        d.vdec.value = obs["vdec"]
        if self.writes:
            addr, data = self.writes.pop(0)
            d.addr.value, d.wdata.value, d.wen.value = addr, data, 1
        else:
            d.wen.value = 0
        o["band"] = band
        o["code"] = (o["pol"] << 8) | o["t"]
        self.o = o
        self.trace.append((o["state"], o["locked"], obs["locked_true"], obs["err_s"], obs["duty_out_pct"], obs["vctrl"]))
        self.n += 1
        if clock:
            d.clk_ctl.value = 0
        await Timer(HALF_NS, unit="ns")

    def _dither(self, q):
        """The tap at the run's duty end reads either way, as a sampler on its edge does."""
        if q.count(1) < 2 or q[0] == 1:
            return
        first = q.index(1)
        if self.rng.random() < 0.5:
            q[first - 1] = 1
        elif q[first + 1] == 1:
            q[first] = 0

    def dead(self):
        widths, _ = self.p.widths(self.obs["td_s"])
        return widths[8] is None

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    def err_ps(self):
        return self.obs["err_s"] * 1e12


async def lock_from_reset(dut, fin, duty, **kw):
    loop = Loop(dut, fin, duty, **kw)
    await loop.start()
    ok = await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["locked"])
    return loop, ok


def held(loop, since):
    """Locked all along since cycle index since, and truly locked there."""
    rows = loop.trace[since:]
    return all(r[1] for r in rows) and all(r[2] for r in rows)


def late(loop, since):
    """Longest stretch of locked flagged on a line that is not locked, from since."""
    worst = run = 0
    for r in loop.trace[since:]:
        run = run + 1 if r[1] and not r[2] else 0
        worst = max(worst, run)
    return worst
