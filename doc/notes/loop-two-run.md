# loop: CI's loop bench in the specification's two runs

The whole transistor loop took 31 / 31 / 40 minutes a corner in CI (44de2e7), over the
specification's 30. CI's bench loop (`python3 benches/loop.py`) is now its two runs; the whole
loop is the main job (`python3 benches/loop.py --whole`, benches/lock.toml, `make lock`).

| part | blocks | gives |
|---|---|---|
| line, trim, model | as before, one ngspice after another | band, preset, trim code, the model's step and the run's length |
| reference run | whole transistor deck, logic in d_cosim, vctrl 20 ps short of lock, 10 cycles after start | ref_count_ok, ref_pattern_wrong, ref_correction_ok, duty_pct, power_mw, div8's delay, ckd's clock, the taps' duty drift |
| fit | vctrl's load from vcdl and interp (AC), the fitted line at each measured point in the settling run's top, vctrl held | fit_line_err_ps, fit_vctrl_load_ff |
| settling run | vcdl, div8 and the corrector's output behavioural; interp and obuf out; rx, pfd, cp, tapsamp, dutydet transistors; the logic's RTL strapped as before; the model's count of cycles | settle_* and the spec's error_held, logic_locked, spe_ps, vctrl_v, n_tr, model_err_pct |
| phase code 37 | held whole deck | duty_code37_pct |

locked = 1 needs the settling run locked (error held and the logic's flag up), the reference
run's count, pattern and correction right, and the line's fit within 5 ps.

The fitted line: nine slewed stages whose current follows the measured Td(vctrl) of the kept
band (the bench's curve and the model's path points) through the measured bias pole; falls
differ from rises by the reference run's duty drift, ck0 to ck8. The divider: three rippled
toggles on rx's falls with the reference run's delay. The corrector: the clock ckd showed in the
reference run at the calibrated code, and its references ladder (dcc_ref) as transistors.

## First figures (tt, 800 MHz, 40 %, schematic)

`signoff sim build/two_run/ci.toml loop --corner tt` (CI's bench as above, minutes = 120),
35.1 minutes on a machine shared with other benches (load 3..14 on 8 cores; CI's line took
1.15 minutes, this one 4.64): line 4.64, trim 8.19, model 5.21, reference 3.92, fit 0.94,
settling 11.61, phase code 37 0.58.

| run | figure | value |
|---|---|---|
| line, trim, model | band, trim, n_model_long, loop_cycles | 1, pol 0 code 22, 107, 359 |
| reference (34 cycles) | ref_count_ok, worst ck8 k to ck0 k+1 | 1, 18.7 ps |
| | ref_pattern_wrong of reads | 0 of 68 |
| | error first, last; vctrl's move; ref_correction_ok | -14.3, +12.6 ps; -33 mV; 1 |
| | duty_pct, power_mw | 50.27 %, 6.55 mW |
| | div8 delay; ck0 / ck8 / ckd duty | 429 ps; 47.56 / 49.38 / 40.16 % |
| fit | fit_vctrl_load_ff, fit_line_err_ps (8 points, first pass) | 78.2 fF, 1.07 ps |
| | fit_div8_err_ps, fit_ck0_duty_err_pct | 32.4 ps, -0.01 % |
| settling (359 cycles) | settle_locked, flag cycle | 1, 256.9 |
| | spe_ps, vctrl_v, n_tr, model_err_pct | 0.20 ps, 0.828 V, 92, 16.3 % |
| phase code 37 | duty_code37_pct | 49.70 % |

The divider's fit reads clk_ctl 32 ps late: its input bridge samples rx's fall up to a time
step late (T/50), and clk_ctl only clocks the logic, which reads levels held a cycle.

**Open.** The settling run locks 0.2 ps from T; the whole loop locked 7.4 ps off
at tt (CI's run of 44de2e7, vctrl 0.836 V), about the pump's charge at zero error (1.11 fC over
0.145 fC/ps at 0.85 V). The fitted taps drive the pfd and tapsamp through 500 ohm with
~10 ps edges, where the line's tap buffers give slower edges into the same gates; the fit
holds Td at the taps, not the edges the pfd reads. The reference run's ten cycles end at +12.6
ps still moving. Next: tap edges fitted to the reference run's 20-80 % times, and the settling
run's spe_ps checked against `make lock` at the same commit.
