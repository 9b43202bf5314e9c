# model: trim codes 128..255 repeat 0..127 (t7 not connected)

**What failed.** The model bench reads s(code) on the loop's own netlist at six codes. At tt
and 800 MHz, 40 % input, pol 1: s(0) = -1 ps, s(64) = 124 ps, s(128) = -1 ps,
s(255) = 223 ps. The model's SAR then sets t7 on its first step, sees no change, and ends on
codes such as 194 and 196. It still reaches 49.8 % duty out, because the lower seven bits
cover the range.

**Cause.** blocks/dcc.spice has the t7 port, but nothing inside the block uses it. The ladder
and switch tree are still 7-bit, and the 8-bit corrector (architecture.md, R20) is not built yet.

**Fix.** In the dcc: the eighth bit (architecture.md, R20). The reworked dcc has it. On the
15:00 copy of the project, at tt and 800 MHz, pol 1 reads s(0) = 75 ps, s(64) = 122 ps,
s(128) = 207 ps and s(255) = 418 ps. That is monotonic, though code 0 is not transparent at
pol 1. The model needed no change, since it reads s(code) from the block at every run.
