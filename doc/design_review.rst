khutap design review table
==========================

Each finding of the plan's reviews (R1..R29) and each case of the second
review of the plan, with the test or run that answers it and its result now.
Figures are from the transistor schematic unless a row says model or extracted. "signoff sim BENCH, CORNER" means `signoff sim
signoff/khutap.toml BENCH --corner CORNER` while designing; "CI's signoff
run" means `signoff run signoff/khutap.toml` as `.ci/run` called it on a clean
clone of commit 44de2e7, the run the README's results table comes from ("the
run of 6458dc5" is the one before). "Design runs" are `signoff sim` runs of
one bench at one corner made while designing. A row not met stands in
signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 44

   * - #
     - finding
     - answered by
     - result now
   * - R1
     - Line too slow at the slow corner
     - line bench at ss_hot: min_delay_ps, td_vtest_b0_ps
     - Met on the schematic: 1089 ps (limit 1190) at ss_hot (CI's signoff
       run). Open on the drawn line: extracted, with the pfd, tapsamp and
       interp on its taps, it reads 1731 ps at ss_hot, and no band reaches T
       at 800 MHz (`signoff sim signoff/vcdl.toml line --corner ss_hot`;
       doc/notes/layout-wire-loads.md).
   * - R1, ss_cold
     - Line too slow at slow, cold, low supply
     - `make crossings`: line at ss_cold, extracted
     - Met: min_delay 1078.2 ps, 800 MHz lock point 1.032 V inside
       vlo..vstart (d349b79; 1291.8 ps, 1.427 V on 50f1474). Open: bands 2,
       3 lose 400 MHz at 0.35 V; window misses vstart + 10 mV.
   * - R2
     - Bands do not span the corners
     - line bench at three corners: min_delay_ps, max_delay_ps, overlap_pct,
       span_ratio
     - Met: min 1089 / 844 / 667 ps, max 5423 / 4236 / 3077 ps, overlap
       53 / 63 / 67 % at ss_hot / tt / ff_cold (CI's signoff run). Band 0 spans
       1.74x at ss_hot against the plan's 1.8x.
   * - R2, ff 1.89 V
     - Bands 0, 1 overlap 5.7 % at ff, 1.89 V, 105 C
     - `make crossings`: band_overlap, held band ends
     - Met: 15.5 % (8681fe1, XC0 3.5 um). d349b79: 5.7 %, read 10.9 % at T/50.
   * - R3
     - Interpolator slew does not follow the rate
     - interp bench at 400 and 800 MHz, three corners: replica_slew_sp
     - Open: replica edges 1.41..2.14 tap spacings against 1.2..1.5 (design
       runs of the interp bench at the six points).
   * - R4
     - Static phase error at the slow corner
     - loop bench spe_ps; pfdcp bench: offset_ps, mismatch_pct,
       reset_pulse_ps
     - Met: whole-loop spe_ps 6.54 / 3.43 ps at tt / ss_hot (`make
       lock-corners` on 31d84a0; 7.44 / 5.92 / 8.43 at tt / ss_hot / ff_cold
       in CI's run of 44de2e7). pfdcp bench over 0.35 V..vstart from the
       ladder (`signoff sim pfdcp` on 2b6c12f): reset pulse 182 / 230 / 141
       ps at tt / ss_hot / ff_cold (limit 250); pump match 0.12 / 0.42 / 0.28
       %, met; static offset 6.21 / 8.08 / 8.24 ps against 8, open at ss_hot
       and ff_cold.
   * - R5
     - Transistor loop may not fit CI
     - loop bench minutes at each corner; CI wall time
     - Open: the loop bench takes 30.7 / 30.8 / 40.1 minutes at tt / ss_hot /
       ff_cold in CI's signoff run (the loop's length a count from the
       model: 389 / 451 / 310 cycles; the model beside the calibration; one
       line measurement), over 30; the two-run form is not built
       (doc/notes/loop-bench-minutes.md).
   * - R6
     - Lock monitor read the duty edge
     - logic bench: lock at 40, 50, 60 % duty with the duty-edge tap dithering;
       tapsamp bench: pattern_ok at 40, 50, 60 %
     - Met: logic bench cases lock_800_40/50/60 and lock_400_40/50/60 pass
       (RTL around the model); the sampler reads the true pattern at every
       duty and corner (signoff sim tapsamp).
   * - R7
     - Interpolator wrap carried the phase error
     - interp bench with the line at Td = T + 25 ps
     - Met: monotonic at all six points; DNL at most 0.32 / 0.29 / 0.36 LSB
       at tt / ss_hot / ff_cold (CI's signoff run), after the select drivers
       and band trims (doc/notes/interp-select-kick.md, interp-ff-cold-400.md).
   * - R8
     - Preset was not a minimum-delay start
     - logic bench: band call at T +- 5 ps, no band, long start rejected
     - Met on the model: band_call_minus5, band_call_plus5, no_band and
       long_start pass (logic bench).
   * - R9
     - Recovery re-preset the same band
     - logic bench: rate change both ways, stopped clock, vctrl drift
     - Met on the model: rate_400_to_800, rate_800_to_400,
       clock_stop_restart, vctrl_window_drift pass (logic bench).
   * - R10
     - Corrector resolution across corners
     - dcc curve bench (make dcc-bench): lsb_ps at each corner
     - Superseded by R20 (8-bit code).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 44

   * - case
     - finding
     - answered by
     - result now
   * - 1
     - A trial step of the duty trim can stop the control clock
     - div8 clocked from rx; logic bench case trim_vanished_pulse
     - Met on the model: a trial code whose pulse vanishes reads as an
       overshoot (logic bench). The transistor run of a swallowed pulse (rx,
       dcc and the line's input stage at ss_hot) has not been run.
   * - 2
     - Duty trimmed once and not held when conditions change
     - logic bench case track_800_to_600
     - Met on the model: duty within 50 +- 0.27 % through the change (logic
       bench). Not shown on the transistor loop.
   * - 3
     - A stopped input clock can leave the circuit dead
     - logic bench case clock_stop_restart
     - Met on the model (logic bench). The transistor-loop case has not been
       run.

Second round: the first built loop
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 44

   * - #
     - finding
     - answered by
     - result now
   * - R11
     - Corrector cannot widen enough at the slow corner
     - dcc curve bench (make dcc-bench): smax_pol0_ps, smax_pol1_ps, s0_ps
     - The specification's circuit is built (follower-supplied chains, 8-bit
       code, pol copy), its pol inversions NAND copies of the AND. Under
       mismatch the chains' own width errors (~18 ps sigma a chain at
       ss_hot) opened a dead zone of up to 39 ps between the pols at code 0,
       and the trim stuck at 52.76 % in one sample; half A's restorer now
       makes both chains widen, so pol 1 starts under pol 0 (an overlap of
       -119..-1 ps at ss_hot over eight samples, -58..+7 at tt, -37..+1 at
       ff_cold; design runs, doc/notes/dcc-code0-mismatch.md). The row's
       one LSB is open. s_max 247 / 218 ps at ff_cold (pol 1 / pol 0,
       no mismatch) against 325: open; at ss_hot pol 1 loses the pulse from
       code 232 (`signoff sim benches/dcc.toml dcc_curve` at ss_hot and ff_cold while designing).
   * - R12
     - Slowest band loses the pulse
     - line bench: pass_vmin per band and pulse
     - Every band passes 400 MHz 40 % at 0.35 V at every corner; band 3
       passes 800 MHz 40 % only from 1.25 V at ss_hot and tt: open. The V-to-I
       gives 22 % of its 1.35 V current at 0.35 V against the plan's 40 %
       (doc/notes/vcdl-band-span.md).
   * - R13
     - Output duty moves with the phase code
     - interp bench duty_spread_pct; line bench drift_pct; loop bench
       duty_code37_pct; logic bench case phase_write_steps_trim
     - Open: the interpolator's duty moves 3.5 / 3.8 / 4.4 % over the codes
       at tt / ss_hot / ff_cold against 0.5 % (CI's signoff run); the loop's
       duty at phase code 37 is 49.58 / 52.28 / 47.40 % (CI's signoff run;
       open at ss_hot and ff_cold since the calibration trims against the
       detector's trip and the corrector's last change); the line's
       drift 1.95 % at ss_hot, 1.33 % at tt. The logic steps the trim after a
       phase write (logic bench).
   * - R14
     - A trim on the transistor loop cannot fit the CI time
     - loop bench minutes
     - `.options klu` in every transient; the trim code comes from a
       calibration on the corner's transistors; the loop runs from it. The
       loop then runs 26..29 minutes a corner (see R5).
   * - R15
     - Interpolator not monotonic on real taps
     - interp bench at 400 and 800 MHz, three corners
     - Met: monotonic at all six points (CI's signoff run).
   * - R16
     - Tap spacing leaves no room for mismatch
     - line bench, 8 mismatch samples at each corner; `make spacing`, 24 at tt
       and at ss_hot
     - Met on the extracted line with a9 and the tap's first stage 1.5x:
       worst 8.45 / 8.04 ps over 24 draws at tt / ss_hot (`make spacing`,
       545a9f5), 7.31 over 8 at ff_cold (doc/notes/tap-spacing-draws.md).
   * - R17
     - Two line measurements disagree
     - one line bench with the loop's loads and a settled bias
     - The line's design deck is removed; the line bench reads each point
       from its own operating point.
   * - R18
     - Model agreement undefined once the loop has an offset
     - loop bench: model_err_pct with n_model and n_tr
     - N counted on the error less its settled mean in both (khutap/wave.py
       settle_cycles, model/loop.py settle_cycles). model_err_pct 11.7 / 21.2 /
       1.5 % at tt / ss_hot / ff_cold (CI's signoff run): open at ss_hot
       (n_model 194 against n_tr 160; 19.4 % in the run of 6458dc5). With
       the window comparator on vctrl's gate and no slow capacitor in the
       model (R23), the whole loop reads 17.6 / 13.1 % at tt / ss_hot (`make
       lock-corners` on 31d84a0); the two-run form 16.3 / 11.4 / 20.9 % at tt /
       ss_hot / ff_cold, then, with the pfd's t_arm in the model, 5.4 / 3.8 /
       11.6 % (`signoff sim loop` on 8bb223a; R23): met at three corners.
   * - R19
     - trim_fail set by every good trim
     - logic bench: trims at 40, 45, 55, 60 % and at 25 and 75 %
     - Met on the model: trim_fail 0 on the four in-range trims, 1 at 25 and
       75 % (logic bench, trim_fail_flagged = 1).
   * - R20
     - Trim residual budgeted at half an LSB
     - dcc curve bench (make dcc-bench): lsb_ps; dcc bench duty_pct with
       eight mismatch samples (duty_trimmed_mismatch)
     - duty_trimmed_mismatch met: 50.10 / 50.88 / 49.56 % worst of eight
       samples at tt / ss_hot / ff_cold (CI's signoff run). Largest step
       open: 9.7 ps at ss_hot (before the pulse is lost at code 232), 5.2 ps
       at ff_cold with a 1 ps dip (`signoff sim benches/dcc.toml dcc_curve
       --samples 0` while designing); 4.87 ps at tt before the corrector's last change.
   * - R21
     - The lock flag was a capture-range flag
     - tapsamp bench window_early_ps, window_late_ps; logic bench cases
       offset_40ps, offset_10ps; loop bench logic_locked
     - Met: the sampler's window is 16.9..24.6 ps at every corner; the
       logic cases pass on the model; in the loop the logic's flag is up at
       every corner (CI's signoff run). A planted slip in the early window's
       resistor (tests/faults/tapsamp_window_res_slip.patch) read 5.08 ps at
       tt on a patched copy (signoff sim tapsamp).
   * - R22
     - A pol change in lock puts a runt on ck0
     - dcc curve bench (make dcc-bench): runt_edges
     - Met: no extra edge at any corner run (dcc bench before its split,
       `signoff sim` at tt, ss_hot and ff_cold, no mismatch).

Third round: the trimmed loop and the first drawing of the line
---------------------------------------------------------------

"CI's run of COMMIT" below means `.ci/run` on a clean clone of that commit
(`signoff run signoff/khutap.toml -j 8`); other runs are named by their
command and commit. R24 is partly answered; R26, R27 and R29 are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 44

   * - #
     - finding
     - answered by
     - result now
   * - R23
     - A slow branch on vctrl sets the loop's tail
     - dutydet bench kick_mv (window_kick); model bench vctrl_cap_dev_pct
       (vctrl_node_flat); loop bench model_err_pct, n_tr, its minutes
     - The window comparator reads vctrl at its gate (no 100 k into 1 pF;
       pair 1.25/0.35 lvt, doc/notes/dutydet-window-direct-gate.md); the
       model has no slow capacitor. Kick 1.23 / 1.04 / 1.47 mV at tt /
       ss_hot / ff_cold (`signoff sim dutydet` on 07fdfb3). vctrl's capacitance within
       2.9..4.1 % of C_loop from 10 kHz to 100 MHz (vctrl_node_flat; 2.85 %
       at ss_hot, `signoff sim model` on e285b94). The whole transistor loop
       (`make lock-corners` on 31d84a0): model_err_pct 17.6 / 13.1 % at tt /
       ss_hot (21.2 at ss_hot in CI's run of 44de2e7), n_tr 130 at ss_hot
       (160 before); its length 359 / 395 cycles (389 / 451 before), set now
       by the fine window's entry and the logic's flag; ff_cold ran past the
       bench's bound at a load of 11..13; `make lock-corners` again (d3a2837,
       its tree holding inert model edits, doc/lock_corners.csv) locked all
       three, model_err 17.6 / 13.1 / 13.0 %. CI's two-run form read 16.3 /
       11.4 / 20.9 % (`signoff sim loop` on 5eb94e0): the transistors settled
       faster because the pfd misses the first ref edge after start within
       t_arm (240..390 ps) and pumps a whole cycle (doc/notes/pfd-start-arm-late.md).
       With t_arm measured on the corner's pfd and put in the model: 5.4 / 3.8 /
       11.6 % (n_model 97 / 137 / 38 against n_tr 92 / 132 / 43; `signoff sim
       loop --corner tt,ss_hot,ff_cold` on 8bb223a). Met; the 10 % aim missed
       at ff_cold. The loop's minutes: 18.5 / 18.5 / 25.7 a corner there.
       On the line with its drawn loads (CI's run of 1d9a0ca): 3.4 / 68.3 /
       3.4 %, ss_hot open (the logic's flag, lock_corners); vctrl_node_flat
       4.71 / 4.02 / 5.72 %, open at ff_cold (the line's V-to-I grew to
       61 um).
   * - R24
     - The drawn line cannot reach its shortest delay
     - vcdl.toml line bench on the extracted line at three corners; the
       loop's rows on the extracted line
     - Answered on the line; the loop's record on it not yet complete. The
       band switches sit in series between out and each MIM's top plate, the
       bottom plates on vss, so an off band leaves out only its switch's
       drain (cb83d6a; doc/notes/vcdl-series-bands.md), drawn in 4189.5 um2
       (9abc91c). `signoff run signoff/vcdl.toml` on d75c009's tree: DRC,
       LVS, PEX, the drawn line's rows and the layout fault (bt1 and bt2
       tracks swapped, caught by LVS) passed, SIGNOFF PASS. Extracted, alone
       with its loads' gates: band 0 at ss_hot 1030.4 / 1055.1 ps at vstart /
       vtest (aim 1060 / 1125; was 1219.0 / 1250.4), min_delay 1012.1 / 797.6
       / 640.3 ps at ss_hot / tt / ff_cold. vcdl has its layout key in
       signoff/khutap.toml, benches/lock.toml and benches/dcc.toml.
       `signoff sim signoff/khutap.toml loop` on the extracted line (working
       tree of 5d46089 with 3f9e785's bench): every loop row met at tt and
       ss_hot; at ff_cold loop_duty_code37 47.93 % then, 48.37 % in the
       spec stage of `.ci/run` on a clean clone of 82073f5 (the tap dummies'
       outputs loaded, the SAR's own calibration codes; met at all three
       corners). doc/lock_corners.csv (`make lock-corners` on a60f706, the
       extracted line): tt locked with model_err 21.7 % against 20, ss_hot
       locked, ff_cold past lock.toml's 90 minutes (pending). Open: the
       pass rows of bands 2 and 3 at 800 MHz, the line's power 2.923 mW at
       tt extracted, the vbp pole, the release step.
   * - R25
     - References scale with vdd, benches use 1.8 V values
     - line, pfdcp and dutydet benches and the model's block runs at the
       ladder's voltages at three corners; vctrl_locked
     - The ladder (dcc_ref, its own block since 31d84a0) gives vstart 0.700,
       vtest 0.644, vlo 0.222 of vdd: vlo 0.380 V at 1.71 V, vstart 1.323 V
       at 1.89 V (doc/notes/references-supply-ends.md). Every bench takes
       them from it at its corner. Band 0 at the ladder's vtest at ss_hot
       1113.8 ps (1090.9 at the old fixed 1.25 V). Pump rows over 0.35
       V..vstart: pump_match 0.42 / 0.12 / 0.28 % at ss_hot / tt / ff_cold,
       met; pump_offset 8.08 / 6.21 / 8.24 ps, open at ss_hot and ff_cold
       (`signoff sim pfdcp` on 2b6c12f). The release from vtest to vstart
       moves the line only 15..22 ps against the sequence's 30 (open).
       Band 0 at vtest, the
       preset and the window in the loop follow the ladder through the level
       above; vctrl_locked 0.83 / 0.75 V at tt / ss_hot in the whole loop
       (`make lock-corners` on 31d84a0), inside vlo..vstart.
   * - R26
     - Duty jumps at every pol change in tracking
     - logic bench case with a -100 ps gap in s(code); dcc bench duty step at
       a pol change over the mismatch samples
     - Not answered yet: a zero trim of the direct chain calibrated at start,
       or the logic landing on the other pol's matching code, will answer it.
   * - R27
     - Jitter will be the corrector's
     - noise bench at ss_hot: jitter_ps by source
     - Not answered yet: the noise bench (ISF kicks and .noise) and the
       corrector's chains at 2x minimum area with no shared fixed stage will
       answer it.
   * - R28
     - CI cannot hold the rest of the specification
     - CI's printed wall time; each bench's minutes in signoff's report
     - CI's loop bench is the specification's two-run form (a settling run
       with the line, divider and the corrector's output fitted at the
       corner, and ten reference cycles of the whole transistor deck started
       in lock; doc/notes/loop-two-run.md); the whole transistor loop is
       `make lock` and `make lock-corners` (doc/lock_corners.csv, d3a2837: tt,
       ss_hot and ff_cold locked in 54.2 / 51.3 / 69.7 minutes; `make lock` at
       tt 400 MHz locked in 40.0). Each bench runs one ngspice at a time with
       no time-out of its own; the cosim smoke deck lost its own. The line's
       bias pole is read by AC on vbp (doc/notes/model-bias-pole-400.md). CI's
       run of 1d9a0ca (`.ci/run` on a clean clone, the machine to itself):
       green in 45 minutes (doc/notes/ci-minutes.md; CI's own run at the
       landing of d290451 read 56, CI's run of 4cdbfb5 here 66): spec 31.6
       minutes, faults 13.9 (the pump-mirror fault's model bench a corner
       after another). The loop bench 13.5 / 15.1 / 23.2 minutes a corner;
       the model's block runs 8.39 / 6.88 minutes at ff_cold 400 / 800 MHz
       against 8 (open, four attempts in doc/notes/model-block-minutes.md).
       On the extracted line, CI's own run of eadfcae took 3604 s and
       failed: the dcc bench's cut of the line's input stage assumed the
       schematic's hierarchy (mended, doc/notes/dcc-bench-flat-line.md) and
       the model read a delay where band 3 lost pulses (mended in the model
       bench). CI 126550e on this machine (about half the speed a core):
       spec 118 minutes, the loop bench 54.1 / 48.0 / 86.0 a corner, the
       interp bench at ff_cold 400 MHz past its 40; faults 3 of 3 in 2484 s;
       exit 2 after 9340 s (doc/notes/ci-minutes.md). CI's own run of
       2126a71 ran past its 7200 s. Since: the tap dummies' outputs carry
       the copied buffer's load (bare, they doubled Newton's work at
       ff_cold: the line bench there 33.2 -> 10.8 minutes,
       doc/notes/tapdum-output-load.md); corner runs merge the extracted
       line's fingers (one held point 178 -> 144 s); the loop's calibration
       reads the SAR's own codes (27.9 -> 12.25 minutes at ff_cold); the
       interp bench takes the sampler and pfd as loads (ff_cold 400 MHz
       past 40 -> 17.5 minutes). `.ci/run` on a clean clone of 82073f5,
       beside `make lock-corners` for its first 85 minutes: loop 69.7 /
       62.0 / 84.2 minutes, dcc 12.0..16.0 a sample; spec stage 7012 s,
       every miss on pending but the stale loop_duty_code37 row (met now,
       48.37 % at ff_cold; removed after it); faults 3 of 3 in 2186 s; exit 2
       after 9216 s. Open: the dcc bench's 24 samples (~330
       job-minutes) and the faults stage's six model runs.
       The pfd's arm now opens on the first ref rise after start (46d8816):
       the reference run counts right, reads the sampler right and corrects
       with the right sign at all three corners (ratio 0.86 / 0.96 / 0.91;
       at ff_cold it overshot, -10.3 to +31.7 ps, before;
       doc/notes/pfd-start-arm-late.md). At ss_hot the settling run on the
       line with its drawn loads settles but the logic's flag stays down
       (open, lock_corners). What each block costs a cycle of the loop deck:
       doc/notes/loop-block-cost.md.
   * - R29
     - The path spends the corrector's range
     - dcc bench: duty at code 0 by block, s_max and LSB at each corner
     - Not answered yet: the path's duty at code 0 by block and the
       corrector's range at ff_cold will answer it.
