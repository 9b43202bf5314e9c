# logic: a rate step that keeps lock left the duty 5 % off for milliseconds

**Failed.** `python3 tb/run_logic.py --case rate_800_to_400` (model plant, nominal parameters,
40 % input): after 800 -> 400 MHz the loop settled again within two clk_ctl cycles, locked never
fell, so no band search and no new trim ran, and the output duty sat at 45.1 %.

**Cause.** Tracking stepped one LSB every 64 strobes. The 800 MHz trim widens by a fixed ~170 ps,
5 % short at 400 MHz: about 80 LSB, or 100,000 clk_ctl cycles at 20 cycles a strobe.

**Fix.** A window of 64 readings all on one side starts fast steps, one every four equal readings,
until the first reversal (as after a phase-code write). In balance the readings alternate or the
code dithers by one LSB as before. Same run after the fix: 49.97 % at the end; the 800 -> 600 MHz
ramp (track_800_to_600) stays within 0.27 % of 50 % throughout.
