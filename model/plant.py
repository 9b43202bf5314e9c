"""khutap's analog blocks, cycle by cycle, as the logic sees them."""

import math

import numpy as np


class Plant:
    def __init__(self, params, fin_hz=800e6, duty_pct=40.0, seed=1):
        self.p = params
        self.rng = np.random.default_rng(seed)
        self.period = 1 / fin_hz
        self.duty_in = duty_pct
        self.running = True
        self.pins = dict(pol=0, trim=0, band=0, phase=0, preset=1, psel=0, start=0, wsel=0, strobe=0)
        self.t = 0.0                    # next ck0 rising edge
        self.vctrl = params.vtest
        self.vbias = params.vtest
        self.fb = []                    # ck8 edges in flight
        self.state = 0                  # pfd: +1 up, -1 dn
        self.armed = True               # fb first after start
        self.arm_at = -1.0              # ref edges before this are not counted
        self.blind = -1.0
        self.mem = 0.0                  # pump's lagging charge, C a cycle
        self.det1 = self.det2 = duty_pct
        self.td_last = params.td_at(self.vbias, 0)
        self.q, self.qe, self.ql = [0] * 8, 0, 0
        self.ddec = self.vdec = 0
        self.cycle = 0

    # ---- the bench's and the logic's pins ----

    def set_clock(self, fin_hz=None, duty_pct=None, running=True):
        if fin_hz is not None:
            self.period = 1 / fin_hz
        if duty_pct is not None:
            self.duty_in = duty_pct
        self.running = running

    def drive(self, **pins):
        unknown = set(pins) - set(self.pins)
        if unknown:
            raise KeyError(f"no such pin: {sorted(unknown)}")
        rose = pins.get("strobe", 0) and not self.pins["strobe"]
        if pins.get("start", 1) == 0:
            self.state, self.armed = 0, True
        self.pins.update({k: int(v) for k, v in pins.items()})
        if rose:
            self.ddec = int(self.det2 > 50 + self.p.det_offset)
            ref = self.p.vstart if self.pins["wsel"] else self.p.vlo
            self.vdec = int(self.vctrl > ref)

    # ---- pulse widths down the path ----

    def widths(self, td):
        """High width at ck0..ck8 and ckout, s; None where that node is static (its level in
        levels)."""
        p, T = self.p, self.period
        w0 = self.duty_in / 100 * T + p.dcc_dw + p.s_at(self.pins["trim"], self.pins["pol"])
        widths, levels = [], []
        alive = p.w_min <= w0 <= T - p.w_min
        level = 0 if w0 < T / 2 else 1
        for k in range(9):
            w = w0 + k / 8 * p.line_dw
            if alive and k and min(w, T - w) < p.k_loss * td / 8:
                alive, level = False, 0 if w < T / 2 else 1
            widths.append(w if alive else None)
            levels.append(level)
        w = widths[8] + p.out_dw if alive else None
        if w is not None and not 0 < w < T:
            level, w = (0 if w <= 0 else 1), None
        widths.append(w)
        levels.append(level)
        return widths, levels

    def duty_out(self, td):
        widths, levels = self.widths(td)
        return 100.0 * levels[9] if widths[9] is None else 100.0 * widths[9] / self.period

    # ---- one input cycle ----

    def _pump(self, dt):
        p = self.p
        if self.state > 0:
            return p.icp_up * p.icp_at(self.vctrl) * dt
        if self.state < 0:
            return -p.icp_dn * p.icp_at(self.vctrl) * dt
        return 0.0

    def _edge(self, kind, at):
        """One ref or fb edge into the pfd; returns the charge of a reset it causes."""
        p = self.p
        if not self.pins["start"] or at < self.blind:
            return 0.0
        if self.armed:
            if kind == "ref":
                return 0.0
            self.armed = False
            self.arm_at = at + p.t_arm
        if kind == "ref" and at < self.arm_at:
            # the arm opens t_arm after the first fb edge: a ref edge sooner is missed, and
            # dn runs to the next one (near a whole cycle where the line starts near T)
            return 0.0
        step = 1 if kind == "ref" else -1
        if self.state == -step:
            self.state = 0
            self.blind = at + p.t_rst + p.t_blind
            return (p.icp_up - p.icp_dn) * p.t_rst + p.q_off_at(self.vctrl)
        self.state = step
        return 0.0

    def _cycle(self):
        p, T = self.p, self.period
        start, stop = self.t, self.t + T
        td = p.td_at(self.vbias, self.pins["band"])
        widths, levels = self.widths(td)
        if not math.isfinite(td):
            widths[8] = widths[9] = None
        events = []
        if self.running and widths[0] is not None:
            events.append((start, "ref"))
            if widths[8] is not None:
                self.td_last = td + p.jitter * self.rng.standard_normal()
                self.fb.append(start + self.td_last + p.pfd_skew)
            self._sample(td, widths, levels)
        elif self.running:
            self.q, self.qe, self.ql = [levels[0]] * 8, levels[0], levels[0]
        events += [(at, "fb") for at in self.fb if at < stop]
        self.fb = [at for at in self.fb if at >= stop]
        events.sort()
        pulses, resets, now = 0.0, 0.0, start
        for at, kind in events:
            pulses += self._pump(at - now)
            resets += self._edge(kind, at)
            now = at
        pulses += self._pump(stop - now)
        # the match loop trims the sink a few cycles late: a lagging share of the pulse charge
        self.mem += (pulses - self.mem) * (1 - math.exp(-T / p.mem_tau))
        charge = pulses + resets + p.mem_at(self.mem / (p.icp_up * p.icp_at(self.vctrl))) * self.mem
        v = self.vctrl + charge / p.c_at(self.vctrl)
        if self.pins["preset"]:
            target = p.vstart if self.pins["psel"] else p.vtest
            v = target + (v - target) * math.exp(-T / (p.r_preset * p.c_loop))
        self.vctrl = min(max(v, 0.0), p.vdd)
        self.vbias += (self.vctrl - self.vbias) * (1 - math.exp(-T / p.bias_tau))
        duty = 100.0 * (widths[9] / T if widths[9] is not None and self.running else levels[9])
        self.det1 += (duty - self.det1) * (1 - math.exp(-T / p.det_tau1))
        self.det2 += (self.det1 - self.det2) * (1 - math.exp(-T / p.det_tau2))
        self.t = stop
        self.cycle += 1

    def _sample(self, td, widths, levels):
        """Taps at ck0's rise (plus the aperture); qe and ql on ck8 either side of it."""
        p, T = self.p, self.period

        def tap(k, at):
            if widths[k] is None:
                return levels[k]
            return int((at - k * td / 8) % T < widths[k])

        self.q = [tap(k, p.aperture) for k in range(1, 9)]
        self.qe = tap(8, -p.window)
        self.ql = tap(8, p.window_late)

    def step(self, cycles=8):
        for _ in range(cycles):
            self._cycle()
        td = self.p.td_at(self.vbias, self.pins["band"])
        err = self.td_last - self.period
        return dict(q=list(self.q), qe=self.qe, ql=self.ql, ddec=self.ddec, vdec=self.vdec,
                    vctrl=self.vctrl, td_s=td, err_s=err, duty_out_pct=self.duty_out(td),
                    locked_true=int(abs(err) < 25e-12))
