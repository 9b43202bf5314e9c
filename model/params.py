"""khutap's phase-domain parameters: one corner, one rate."""

import math
from dataclasses import dataclass, field, asdict

import numpy as np

VGRID = [0.0, 0.2, 0.35, 0.6, 0.85, 1.1, 1.35, 1.6, 1.8]


def _starved(fastest, floor=0.30):
    """Td over VGRID for a line whose current is floor + 0.6 (v - 0.35) of its 1.35 V current."""
    return [fastest / max(floor, min(1.15, 0.4 + 0.6 * (v - 0.35))) for v in VGRID]


@dataclass
class Params:
    corner: str = "nominal"
    vdd: float = 1.8

    # vcdl: Td(vctrl, band), band 0 fastest
    vgrid: list = field(default_factory=list)     # V
    td: list = field(default_factory=list)        # s, one row a band
    bias_tau: float = 2.5e-9                      # s, vctrl to delay
    k_loss: float = 1.2                           # narrow phase lost below k_loss stage delays
    line_dw: float = -19e-12                      # s, high width ck0 -> ck8
    jitter: float = 0.0                           # s rms on ck8; the noise bench has the sources

    # dcc: s(code) per pol, code 0..255
    codes: list = field(default_factory=lambda: [0, 255])
    s_pol0: list = field(default_factory=lambda: [0.0, 400e-12])   # s, slims the high phase
    s_pol1: list = field(default_factory=lambda: [0.0, 400e-12])   # s, widens it
    dcc_dw: float = 0.0                           # s, rx and dcc at code 0
    w_min: float = 60e-12                         # s, narrowest phase the dcc passes

    # pfd, cp
    icp_up: float = 100e-6                        # A
    icp_dn: float = 100e-6                        # A
    icp_vgrid: list = field(default_factory=lambda: [0.35, 1.35])   # V
    icp_scale: list = field(default_factory=lambda: [1.0, 1.0])     # Icp(v) / Icp
    q_off: float = 0.7e-15                        # C a cycle at zero error
    q_off_vgrid: list = field(default_factory=list)  # V; where empty, q_off at every vctrl
    q_off_v: list = field(default_factory=list)      # C
    mem_gain: float = 0.7                         # lagging pump term, share of Icp
    mem_wgrid: list = field(default_factory=list)  # s, net pulse width; where empty, mem_gain at every width
    mem_gain_w: list = field(default_factory=list)  # its share at each width
    mem_tau: float = 4.4e-9                       # s
    c_loop: float = 3.4e-12                       # F, the pump's own capacitor
    c_vgrid: list = field(default_factory=list)   # V; where empty, c_loop at every vctrl
    c_v: list = field(default_factory=list)       # F, all of vctrl in the loop (line and interp bias gates)
    t_rst: float = 163e-12                        # s, pfd reset pulse
    pfd_skew: float = 0.0                         # s, fb buffer later than ref in the loop
    t_blind: float = 330e-12                      # s, pfd re-arm after reset
    t_arm: float = 0.0                            # s, first fb edge after start to the up flop's release
    r_preset: float = 37.5e3                      # ohm, ladder and pass gates
    vtest: float = 1.25
    vstart: float = 1.35
    vlo: float = 0.40

    # tapsamp
    aperture: float = 12e-12                      # s after ck0
    window: float = 15e-12                        # s, qe: ck8 this much early
    window_late: float = 15e-12                   # s, ql: ck8 this much late

    # interp, obuf, dutydet
    out_dw: float = -25e-12                       # s, high width ck8 -> ckout
    det_tau1: float = 16e-9                       # s
    det_tau2: float = 6e-9                        # s
    det_offset: float = 0.0                       # % duty, trip above 50

    def td_at(self, vctrl, band):
        """Td, linear in speed 1/Td between the band's points (the V-to-I is linear), flat past
        the grid; inf where the line passes no clock."""
        xs, ys = self.vgrid, self.td[band]
        speed = [1 / y if 0 < y < math.inf else 0.0 for y in ys]
        if vctrl <= xs[0]:
            s = speed[0]
        elif vctrl >= xs[-1]:
            s = speed[-1]
        else:
            k = next(i for i in range(1, len(xs)) if vctrl <= xs[i])
            s = speed[k - 1] + (vctrl - xs[k - 1]) / (xs[k] - xs[k - 1]) * (speed[k] - speed[k - 1])
        return 1 / s if s > 0 else math.inf

    def kdl(self, vctrl, band, dv=0.005):
        """K_DL = -dTd/dvctrl, s/V, the steeper side."""
        td = self.td_at(vctrl, band)
        return max(self.td_at(vctrl - dv, band) - td, td - self.td_at(vctrl + dv, band)) / dv

    def icp_at(self, vctrl):
        """Pump current's share of its value at the pump bench's vctrl."""
        return float(np.interp(vctrl, self.icp_vgrid, self.icp_scale))

    def s_at(self, code, pol):
        """Signed widening of the high phase, s."""
        ys = self.s_pol1 if pol else self.s_pol0
        xs = self.codes
        if code <= xs[0]:
            mag = ys[0]
        elif code >= xs[-1]:
            mag = ys[-1]
        else:
            k = next(i for i in range(1, len(xs)) if code <= xs[i])
            mag = ys[k - 1] + (code - xs[k - 1]) / (xs[k] - xs[k - 1]) * (ys[k] - ys[k - 1])
        return mag if pol else -mag

    def q_off_at(self, vctrl):
        if not self.q_off_vgrid:
            return self.q_off
        return float(np.interp(vctrl, self.q_off_vgrid, self.q_off_v))

    def mem_at(self, width):
        """Lagging share of the pump's charge for a net pulse of this width, s."""
        if not self.mem_wgrid:
            return self.mem_gain
        return float(np.interp(abs(width), self.mem_wgrid, self.mem_gain_w))

    def c_at(self, vctrl):
        if not self.c_vgrid:
            return self.c_loop
        return float(np.interp(vctrl, self.c_vgrid, self.c_v))

    def as_dict(self):
        return asdict(self)

    @classmethod
    def nominal(cls):
        # Hand-set typical values, not measured: tt, 800 MHz, from the README's loop figures
        # (band 1 kept, lock near 0.6..0.75 V, 36.5 % untrimmed duty from 40 %, 4 ps spe) and
        # doc/notes (Icp 100 uA with a 0.7 Icp lagging term, 3.4 pF, 163 ps reset pulse, 330 ps
        # re-arm, ~75 ns preset, detector poles 16 and 6 ns). Bands step 1.45x.
        return cls(vgrid=list(VGRID), td=[_starved(f) for f in (560e-12, 810e-12, 1175e-12, 1700e-12)])
