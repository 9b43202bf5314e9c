# dutydet: filter ripple above 0.2 % at tt and ff_cold (open)

**What fails.** benches/dutydet.sp, 400 MHz, 50 %, out and outb from 50 ohm: the peak-to-peak
of fo - fob, as duty (divided by 2 vdd), is 0.22 % at tt, 0.14 % at ss_hot and 0.38 % at
ff_cold, against 0.2 % (`signoff sim signoff/khutap.toml dutydet --corner C`, schematic).

**Cause.** The filter (50 k / 200 fF, 200 k / 35 fF) was sized at tt for ~3.5 mV on each side;
at ff_cold res_high_po and the MIM caps are both low, so the two poles move up together.
The strobe comes from clk_ctl, synchronous with the clock, so the ripple's phase at the
decision is fixed and shows up as an offset, not as noise.

**Not changed.** Halving the ripple needs about twice R1C1, and the dominant pole (~16 ns)
then moves to ~25 ns: 8 time constants become ~160 cycles at 800 MHz against the 110 cycles
a SAR step has in the sequence. The trade is open in the plan.
