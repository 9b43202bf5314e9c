"""The logic's sequence (architecture.md, Sequence) on clk_ctl, one tick a call of step(8)."""

PRESET = 50          # ticks, 400 input cycles
BAND_WAIT = 7        # ticks before the 8 reads of a band
TRIM_WAIT = 13       # ticks a SAR step before its strobe (>= 8 filter time constants at 800 MHz)
LOCK_READS = 16
TIMEOUT = 400        # ticks in the lock step before a retry from the band search


def one_run(q):
    """True where the ones in q form one run (no ones, or all ones, is not one run)."""
    edges = sum(q[k] != q[k + 1] for k in range(7))
    return any(q) and (edges == 1 or (edges == 2 and not q[0] and not q[7]))


def shorter(q):
    """The band search's call: no ones, or one run that includes q8."""
    return not any(q) or (one_run(q) and q[7] == 1)


def majority(reads):
    return [int(2 * sum(r[k] for r in reads) > len(reads)) for k in range(8)]


class Sequence:
    def __init__(self, plant):
        self.plant = plant
        self.ticks = 0
        self.band = 0
        self.no_band = 0
        self.pol = 0
        self.code = 0
        self.locked_at = None
        self.log = []

    def tick(self, **pins):
        if pins:
            self.plant.drive(**pins)
        self.ticks += 1
        return self.plant.step(8)

    def wait(self, ticks, **pins):
        obs = self.tick(**pins)
        for _ in range(ticks - 1):
            obs = self.tick()
        return obs

    def strobe(self, **pins):
        self.tick(strobe=1, **pins)
        return self.tick(strobe=0)

    def reset(self):
        self.wait(PRESET, pol=0, trim=0, band=0, phase=0, preset=1, psel=0, start=0, wsel=0, strobe=0)

    def band_search(self):
        self.no_band = 0
        for band in range(4):
            self.wait(BAND_WAIT, band=band, preset=1, psel=0, start=0)
            q = majority([self.tick()["q"] for _ in range(8)])
            self.log.append(("band", band, q))
            if not shorter(q):
                self.band = max(band - 1, 0)
                self.no_band = int(band == 0)
                break
        else:
            self.band = 3
        self.tick(band=self.band)

    def trim(self):
        self.wait(TRIM_WAIT, band=self.band, pol=0, trim=0, preset=1, psel=1, start=0)
        self.pol = int(not self.strobe()["ddec"])
        self.code = 0
        for bit in range(7, -1, -1):
            trial = self.code | (1 << bit)
            self.wait(TRIM_WAIT, pol=self.pol, trim=trial)
            obs = self.strobe()
            past = obs["ddec"] if self.pol else not obs["ddec"]
            # flat taps at the level the trim pushes toward: the narrow phase is gone
            vanished = obs["q"] == [self.pol] * 8
            self.log.append(("trim", trial, int(past), int(vanished)))
            if not past and not vanished:
                self.code = trial
        self.tick(trim=self.code)

    def lock(self):
        """Release at vstart and count good fine-window reads; True once locked."""
        self.tick(preset=0, start=1)
        good = 0
        for _ in range(TIMEOUT):
            obs = self.tick()
            if not one_run(obs["q"]) and obs["qe"] == 0 and obs["ql"] == 1:
                return False                # false lock: two periods
            good = good + 1 if (obs["qe"] == 0 and obs["ql"] == 1) else 0
            if good >= LOCK_READS:
                above = self.strobe(wsel=0)["vdec"]
                below = not self.strobe(wsel=1)["vdec"]
                if above and below:
                    return True
                good = 0
        return False

    def run(self, attempts=3):
        """Reset to lock; returns input cycles, or None where it never locked."""
        self.reset()
        for _ in range(attempts):
            self.band_search()
            self.trim()
            if self.lock():
                self.locked_at = 8 * self.ticks
                return self.locked_at
            self.tick(band=0, preset=1, psel=1, start=0)
        return None
