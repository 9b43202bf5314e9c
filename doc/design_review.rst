Second review of the khutap plan
================================

Three cases found by reading the plan and the specification (nothing was
simulated by the reviewer). Each is entered here in short, with what this
project did about it and which run or row answers it. The first review's
findings (R1..R10) and their answers are in the review table, doc/review.md.

1. A trial step of the duty trim can stop the control clock
-----------------------------------------------------------

At the slow corner with input duty just over 50 %, a trial code of the
successive-approximation trim can slim the high pulse below what the line's
starved input stage passes. If the control clock were divided from ck0, it
would stop with the pulse, and the trim could never clear the bit.

Held for the plan: yes. What was done: div8 is clocked from rx's output,
ahead of the corrector (blocks/khutap.spice), so the control clock runs
whatever the trim code or vctrl does. The rest of the fix belongs to the
logic, which is not built yet: a trial code after which the sampled taps
read no edge counts as an overshoot, and the trim runs with start low, before
the lock step, so a vanished pulse cannot upset the loop. Both rules stand in
signoff/pending (row sar_vanished_pulse) until the logic and its bench exist.
The shortest run that would show the swallowed pulse (rx, dcc and the line's
input stage at ss_hot with code 64 at 52 % duty) has not been run: the
corrector was redesigned in this part, and its second cut slims by at most
234 ps at ss_hot (doc/notes/dcc-range-budget.md), so the case is to be run
on the corrector that meets its range.

2. Duty is trimmed once and not held when conditions change
-----------------------------------------------------------

After a trim at 800 MHz the clock may move (to 600 MHz, say) while the line
still reads as locked, or temperature and supply may drift; the fixed
widening then leaves the output duty outside 50 +- 2 % with locked set. Every
row trims afresh at a fixed corner, so none would show it.

Held for the plan: yes. Not built yet: tracking belongs to the logic. The
rule for it: in track, strobe the duty detector at regular intervals and move
the trim one step after several equal readings, passing through code 0 to
change pol; rerun the whole trim after every band search. It stands in
signoff/pending (row duty_tracking), with a logic-bench case of a rate change
at fixed input duty that must end with the duty in 50 +- 2 %.

3. A stopped input clock can leave the circuit dead after it returns
--------------------------------------------------------------------

If ckin stops after an edge, ck8's next edge sets dn with no ref edge to
clear it, the pump rails vctrl to 0 V, and a line with no current at 0 V would
not toggle when the clock returns; a control clock taken from ck0 would then
never run the recovery.

Held for the plan: yes. What was done: div8 is clocked from rx's output, so
the logic keeps its clock and can see vctrl below vlo and preset the line;
the line has a floor current so it still toggles at vctrl = 0 V (the line's
design deck showed the first cut's band 0 toggling at 800 MHz at 0 V, and band
3 not passing 400 MHz there: doc/notes/vcdl-floor-current.md; not rerun since
the cell and bias were resized, which kept the cells' floor current). Still open: a stop-and-
restart case on the transistor loop, which needs the logic to do the
recovery; it stands in signoff/pending (row clock_restart).
