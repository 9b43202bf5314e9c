# dutydet: duty comparator had +-9.6 mV of hysteresis

**What failed.** benches/dutydet.sp (tt) gave ddec = 1 on all six strobes at 50 % input duty while
out's duty was 49.86 % (filter difference -3.3 mV). A 20-sample tt_mm run of the comparator with
its latch, input ramped upward, put the trip at +9.0 mV mean (3.0 mV sigma); a nominal tt ramp
up then down (hy.sp, run folder) tripped at +9.6 mV and -9.6 mV: hysteresis, 0.27 % duty each way,
over half the 0.5 % offset budget.

**Cause.** The StrongARM's regenerative nodes drove the NAND SR latch directly. Each NAND input's
gate capacitance depends on the latch's state (channel present or not, Miller through Cgd), so the
side that won last time carried a different load, and the comparator favoured repeating itself.

**Fix.** Two minimum inverters a side inside dutydet_san between xa/xb and the outputs sp/sn:
equal, state-independent loads on the regenerative nodes. The same ramp now trips at +0.58 and
-0.58 mV (the ramp's 1 mV-a-strobe resolution). Cost: 8 MOSFETs (dutydet 58 in all). The window
comparator (dutydet_sap) already had one inverter a side.
