"""khutap_ctl in closed loop with the phase-domain plant."""

import copy

import cocotb

from logic_loop import (ACQ, LATE, LOCK_BUDGET, MIN, OFF, PRESET, TRACK, TRIM, Loop, Params,
                        held, late, lock_from_reset, record)

# ---- lock from reset, duty-edge tap dithering (R6) ----------------------------------------

async def case_lock(dut, fin, duty):
    loop, ok = await lock_from_reset(dut, fin, duty, dither=True, seed=fin + duty)
    n_lock = loop.n
    true_at_lock = loop.obs["locked_true"]
    mark = len(loop.trace)
    await loop.run(1500)
    duty_out = loop.obs["duty_out_pct"]
    good = (ok and true_at_lock and held(loop, mark) and abs(duty_out - 50) <= 2
            and not loop.o["trim_fail"] and not loop.o["no_band"])
    record(f"lock_{fin}_{duty}", good, lock_input_cycles=8 * n_lock, band=loop.o["band"],
           duty_out_pct=duty_out, err_ps=loop.err_ps())


for _fin in (400, 800):
    for _duty in (40, 50, 60):
        async def _t(dut, fin=_fin, duty=_duty):
            await case_lock(dut, fin, duty)
        _t.__name__ = _t.__qualname__ = f"lock_{_fin}_{_duty}"
        globals()[_t.__name__] = cocotb.test()(_t)


# ---- band search (R8) -----------------------------------------------------------------

async def case_band_call(dut, delta_ps):
    params = Params.nominal()
    period = params.td_at(params.vtest, 2) - delta_ps * 1e-12     # Td(vtest) = T + delta
    loop = Loop(dut, 1e-6 / period, 40, params=params)
    await loop.start()
    seen_acq = await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["state"] == ACQ)
    err_start = loop.err_ps()
    band = loop.o["band"]
    ok = await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["locked"])
    mark = len(loop.trace)
    await loop.run(300)
    short_call = band == 2 if delta_ps < 0 else band in (1, 2)
    good = seen_acq and ok and short_call and err_start < -30 and held(loop, mark)
    record(f"band_call_T{delta_ps:+d}ps", good, band=band, err_at_start_ps=err_start,
           err_ps=loop.err_ps())


@cocotb.test()
async def band_call_minus5(dut):
    await case_band_call(dut, -5)


@cocotb.test()
async def band_call_plus5(dut):
    await case_band_call(dut, +5)


@cocotb.test()
async def no_band(dut):
    # a line too slow for the rate: band 0 at vtest is already long
    params = Params.nominal()
    scale = 1.1 * 1250e-12 / params.td_at(params.vtest, 0)       # band 0 at vtest 1.1 T
    params.td = [[scale * v for v in row] for row in params.td]
    loop = Loop(dut, 800, 40, params=params)
    await loop.start()
    await loop.run(3000)
    false_lock = any(r[1] for r in loop.trace)
    flagged = loop.o["no_band"]
    record("no_band", flagged and not false_lock, no_band=flagged, band=loop.o["band"],
           locked_ever=int(false_lock))


@cocotb.test()
async def long_start(dut):
    # the first band search reads "short" in every band (the R8 miscall): the line starts long
    loop = Loop(dut, 800, 40)
    await loop.start()
    loop.force_q = [0] * 8
    await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["state"] == TRIM)
    loop.force_q = None
    band_called = loop.o["band"]
    await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["state"] == ACQ)
    err_start = loop.err_ps()
    returned = await loop.run(2000, until=lambda lp: lp.o["state"] in (MIN, PRESET))
    wrong = any(r[1] and not r[2] for r in loop.trace)
    ok = await loop.run(2 * LOCK_BUDGET, until=lambda lp: lp.o["locked"])
    mark = len(loop.trace)
    await loop.run(300)
    good = band_called == 3 and err_start > 0 and returned and not wrong and ok and held(loop, mark)
    record("long_start", good, band_called=band_called, err_at_start_ps=err_start,
           band=loop.o["band"], err_ps=loop.err_ps())


# ---- two-period start: the false-lock guard ---------------------------------------------

@cocotb.test()
async def two_period_start(dut):
    # a slow line with band 3 forced: it starts at 1.8 T, and the fb-first pfd pulls it to 2 T
    params = Params.nominal()
    scale = 1.8 * 1250e-12 / params.td_at(params.vstart, 3)      # band 3 at vstart 1.8 T
    params.td = [[scale * v for v in row] for row in params.td]
    loop = Loop(dut, 800, 40, params=params)
    await loop.start()
    await loop.run(4)                                              # reset release
    loop.write(1, 3)
    loop.write(0, 0b00101)                                         # enable, override band
    await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["state"] == ACQ)
    err_start = loop.err_ps()
    rejected = await loop.run(3000, until=lambda lp: lp.o["state"] == MIN)
    err_reject = loop.trace[-2][3] * 1e12                          # the cycle before: band 3
    wrong = any(r[1] for r in loop.trace)
    await loop.cycle()
    min_delay = loop.o["bt"] == 0 and loop.o["preset"] and loop.o["psel"] and not loop.o["start"]
    loop.write(0, 0b00001)                                         # override off
    count = await loop.read(6)
    ok = await loop.run(2 * LOCK_BUDGET, until=lambda lp: lp.o["locked"])
    mark = len(loop.trace)
    await loop.run(300)
    period_ps = 1e6 / 800
    good = (err_start > 0.5 * period_ps and err_reject > 0.5 * period_ps and rejected and not wrong
            and min_delay and count >= 1 and ok and held(loop, mark))
    record("two_period_start", good, err_at_start_ps=err_start, err_at_reject_ps=err_reject,
           rejected=count, band=loop.o["band"], err_ps=loop.err_ps())


# ---- recovery (R9) ------------------------------------------------------------------

async def recover(loop, since, cycles):
    """Run on; at the end locked on the true period for 300 cycles with the duty trimmed, and
    no lock flagged on a wrong line past the detector's latency."""
    await loop.run(cycles)
    lost = int(any(not r[1] for r in loop.trace[since:]))
    duty_out = loop.obs["duty_out_pct"]
    good = held(loop, len(loop.trace) - 300) and late(loop, since) <= LATE and abs(duty_out - 50) <= 2
    return good, dict(lost=lost, late_cycles=late(loop, since), band=loop.o["band"],
                      err_ps=loop.err_ps(), duty_out_pct=duty_out)


async def case_rate(dut, f0, f1):
    loop, ok = await lock_from_reset(dut, f0, 40)
    since = len(loop.trace)
    loop.p.set_clock(fin_hz=f1 * 1e6)
    good, figures = await recover(loop, since, 12000)
    record(f"rate_{f0}_to_{f1}", ok and good, **figures)


@cocotb.test()
async def rate_400_to_800(dut):
    await case_rate(dut, 400, 800)


@cocotb.test()
async def rate_800_to_400(dut):
    await case_rate(dut, 800, 400)


@cocotb.test()
async def clock_stop_restart(dut):
    loop, ok = await lock_from_reset(dut, 800, 40)
    since = len(loop.trace)
    loop.p.set_clock(running=False)
    for _ in range(250):                       # 2.5 us: clk_ctl stops with the input clock
        await loop.cycle(clock=False)
    railed = loop.obs["vctrl"]
    loop.p.set_clock(running=True)
    good, figures = await recover(loop, since, 3000)
    record("clock_stop_restart", ok and good and figures["lost"], vctrl_stopped_v=railed, **figures)


@cocotb.test()
async def vctrl_window_drift(dut):
    # the line slows by 0.5 % a microsecond (heating): the lock point climbs past vstart
    loop, ok = await lock_from_reset(dut, 800, 40)
    base = copy.deepcopy(loop.params.td)
    band0 = loop.o["band"]
    slow = 1.0
    out = None
    for _ in range(6000):
        slow *= 1 + 0.005 / 100
        loop.params.td = [[slow * v for v in row] for row in base]
        await loop.cycle()
        if out is None and not loop.o["locked"]:
            out = loop.trace[-2][5]            # before the preset pulls it
            break
    lost = out is not None
    ok2 = await loop.run(3000, until=lambda lp: lp.o["locked"])
    mark = len(loop.trace)
    await loop.run(300)
    inside = loop.params.vlo < loop.obs["vctrl"] < loop.params.vstart
    good = ok and lost and out > loop.params.vstart - 0.01 and ok2 and held(loop, mark) and inside
    record("vctrl_window_drift", good, band_before=band0, vctrl_at_loss_v=out if lost else -1.0,
           band=loop.o["band"], vctrl_v=loop.obs["vctrl"], err_ps=loop.err_ps())


# ---- trim (R19) and the vanished pulse ------------------------------------------------

async def trimmed(dut, fin, duty, params=None, blind=False):
    loop = Loop(dut, fin, duty, params=params)
    await loop.start()
    await loop.run(LOCK_BUDGET, until=lambda lp: lp.o["state"] == TRIM)
    loop.blind_side = None
    dead = 0
    while loop.o["state"] == TRIM and loop.n < 2 * LOCK_BUDGET:
        await loop.cycle()
        if blind and loop.blind_side is None and loop.o["t"] == 0x80:
            loop.blind_side = loop.obs["ddec"]            # the side read at code 0
            loop.blind = True
        dead += int(loop.dead())
    await loop.run(2)
    return loop, dead


async def case_trim(dut, fin, duty, fail):
    loop, _ = await trimmed(dut, fin, duty)
    flag = loop.o["trim_fail"]
    duty_out = loop.obs["duty_out_pct"]
    if fail:
        good = flag == 1 and loop.o["t"] == 0xff
    else:
        good = flag == 0 and abs(duty_out - 50) <= 2
    record(f"trim_{fin}_{duty}", good, trim_fail=flag, code=loop.o["code"], duty_out_pct=duty_out)
    return flag


for _fin, _duty, _fail in ((800, 40, 0), (800, 45, 0), (800, 55, 0), (800, 60, 0), (400, 25, 1), (400, 75, 1)):
    async def _t(dut, fin=_fin, duty=_duty, fail=_fail):
        await case_trim(dut, fin, duty, fail)
    _t.__name__ = _t.__qualname__ = f"trim_{_fin}_{_duty}"
    globals()[_t.__name__] = cocotb.test()(_t)


def wide_corrector():
    # a slow-corner corrector (2.5x the range): trial code 128 slims a 52 % pulse away
    params = Params.nominal()
    params.s_pol0 = [0.0, 1000e-12]
    params.s_pol1 = [0.0, 1000e-12]
    return params


@cocotb.test()
async def trim_vanished_pulse(dut):
    loop, dead = await trimmed(dut, 800, 52, params=wide_corrector())
    duty_out = loop.obs["duty_out_pct"]
    record("trim_vanished_pulse", dead > 0 and loop.o["trim_fail"] == 0 and abs(duty_out - 50) <= 2,
           dead_cycles=dead, code=loop.o["code"], duty_out_pct=duty_out)


@cocotb.test()
async def trim_vanished_pulse_blind(dut):
    # the detector keeps reading the starting side while the line passes no edge: the taps alone
    loop, dead = await trimmed(dut, 800, 52, params=wide_corrector(), blind=True)
    duty_out = loop.obs["duty_out_pct"]
    record("trim_vanished_pulse_blind", dead > 0 and loop.o["trim_fail"] == 0 and abs(duty_out - 50) <= 2,
           dead_cycles=dead, code=loop.o["code"], duty_out_pct=duty_out)


# ---- tracking (second review, case 2; R13) -------------------------------------------

@cocotb.test()
async def track_800_to_600(dut):
    loop, ok = await lock_from_reset(dut, 800, 40)
    await loop.run(500)
    code0 = loop.o["code"]
    mark = len(loop.trace)
    ramp = 24000
    for k in range(ramp):
        loop.p.set_clock(fin_hz=1e6 / (1 / 800 + (1 / 600 - 1 / 800) * (k + 1) / ramp))
        await loop.cycle()
    await loop.run(6000)
    rows = loop.trace[mark:]
    worst = max(abs(r[4] - 50) for r in rows)
    stayed = all(r[1] for r in rows)
    record("track_800_to_600", ok and stayed and worst <= 2, duty_dev_worst_pct=worst,
           duty_out_pct=loop.obs["duty_out_pct"], code_800=code0, code_600=loop.o["code"])


@cocotb.test()
async def phase_write_steps_trim(dut):
    # the interpolator's duty moves by its 0.5 % budget at the new code (the plant has no such term)
    loop, ok = await lock_from_reset(dut, 800, 40)
    await loop.run(200)
    code0 = loop.o["code"]
    loop.params.out_dw -= 0.005 / 800e6
    loop.write(4, 37)
    await loop.run(30 * 20)                    # 30 strobes, well inside the 64 between steps
    code1 = loop.o["code"]
    duty_out = loop.obs["duty_out_pct"]
    good = ok and loop.o["s"] == 37 and code1 - code0 >= 3 and abs(duty_out - 50) <= 2 and loop.o["locked"]
    record("phase_write_steps_trim", good, code_before=code0, code_after=code1, duty_out_pct=duty_out)


# ---- lock window (R21) ----------------------------------------------------------------

async def case_offset(dut, offset_ps, expect):
    params = Params.nominal()
    params.q_off = offset_ps * 1e-12 * params.icp_dn * (1 + params.mem_gain)   # static e = -q_off / Icp(1 + mem)
    loop = Loop(dut, 800, 40, params=params)
    await loop.start()
    await loop.run(3000 if not expect else LOCK_BUDGET, until=lambda lp: lp.o["locked"])
    mark = len(loop.trace)
    await loop.run(300)
    ever = any(r[1] for r in loop.trace)
    err = loop.err_ps()
    good = (ever and held(loop, mark)) if expect else not ever
    record(f"offset_{offset_ps}ps", good, err_ps=err, locked_ever=int(ever))


@cocotb.test()
async def offset_40ps(dut):
    await case_offset(dut, 40, False)


@cocotb.test()
async def offset_10ps(dut):
    await case_offset(dut, 10, True)


# ---- registers --------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    loop, ok = await lock_from_reset(dut, 800, 40)
    await loop.run(50)
    status = await loop.read(5)
    band = await loop.read(1)
    code = (await loop.read(3)) << 8 | await loop.read(2)
    checks = {"status": status & 7 == TRACK and status >> 3 & 1 and not status >> 4 & 3,
              "band": band == loop.o["band"], "trim": code == loop.o["code"]}
    # trim override
    loop.write(2, 0x40)
    loop.write(3, 1)
    loop.write(0, 0b01001)
    await loop.run(6)
    checks["override_trim"] = loop.o["code"] == 0x140 and (await loop.read(2)) == 0x40
    loop.write(0, 0b00001)
    await loop.run(6)
    checks["trim_back"] = loop.o["code"] == code
    # hold: a two-run pattern moves nothing; released, the guard returns the line to minimum delay
    loop.write(0, 0b00011)
    await loop.run(4)
    loop.force_q = [0, 1, 1, 0, 0, 1, 1, 1]
    await loop.run(100)
    checks["hold"] = all(r[0] == TRACK for r in loop.trace[-100:])
    loop.write(0, 0b00001)
    guard = await loop.run(40, until=lambda lp: lp.o["state"] == MIN)
    loop.force_q = None
    count = await loop.read(6)
    checks["guard_in_track"] = guard and count == 1
    checks["relock"] = await loop.run(2 * LOCK_BUDGET, until=lambda lp: lp.o["locked"]) and loop.obs["locked_true"]
    # enable off parks the sequencer at vtest with the pfd cleared
    loop.write(0, 0)
    await loop.run(10)
    checks["off"] = loop.o["state"] == OFF and loop.o["preset"] and not loop.o["psel"] and not loop.o["start"]
    loop.write(0, 1)
    checks["on"] = await loop.run(2 * LOCK_BUDGET, until=lambda lp: lp.o["locked"]) and loop.obs["locked_true"]
    # the count clears on a write
    loop.write(6, 0)
    await loop.run(2)
    checks["count_clear"] = (await loop.read(6)) == 0
    missed = [name for name, good in checks.items() if not good]
    record("registers", ok and not missed, missed=" ".join(missed) or "none")
