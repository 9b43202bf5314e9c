"""khutap_ctl strapped as the loop bench runs it in d_cosim: started from preset codes."""

import cocotb

from logic_loop import Loop, held, record

STRAP_BAND, STRAP_TRIM = 2, 0x16b          # the runner's straps: band 2, the 800 MHz 40 % trim


def vctrl_short(params, band, period, short):
    """vctrl where the line is short by that share of T (Td falls as vctrl rises)."""
    lo, hi = 0.0, params.vdd
    for _ in range(40):
        mid = (lo + hi) / 2
        if params.td_at(mid, band) > (1 - short) * period:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


@cocotb.test()
async def strap_start(dut):
    loop = Loop(dut, 800, 40)
    loop.p.vctrl = loop.p.vbias = vctrl_short(loop.params, STRAP_BAND, 1 / 800e6, 0.1)
    await loop.start()
    untouched = True
    for _ in range(300):
        await loop.cycle()
        untouched &= not loop.o["preset"] and loop.o["band"] == STRAP_BAND and loop.o["code"] == STRAP_TRIM
        if loop.o["locked"]:
            break
    n_lock = loop.n
    mark = len(loop.trace)
    await loop.run(1500)
    duty_out = loop.obs["duty_out_pct"]
    good = untouched and loop.n > n_lock and held(loop, mark) and abs(duty_out - 50) <= 2
    record("strap_start", good, lock_input_cycles=8 * n_lock, code=loop.o["code"],
           duty_out_pct=duty_out, err_ps=loop.err_ps())
