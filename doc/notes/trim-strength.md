# Injection-strength trim in CENTRE, in eighths

The injector's strength k is counted in eighths of the full injector, 1 to 8. It has four enables, inj_s0 to inj_s3, with weights of 1, 1, 2 and 4 eighths. rtl/loiva_logic.sv drives inj_s0 with inj_en and {inj_s3, inj_s2, inj_s1} with k − 1. k is 8 at reset, while RUN is low with the reset FORCE.STRENGTH, and in BIAS, TRIM, BAND (also after a loss of lock) and INJECT.

In CENTRE, once both lock edges are found at k = 8, rtl/loiva_sequencer.sv takes R8, the upper edge code minus the lower edge code, and predicts k as the larger of the floor kmin and the largest k from 1 to 8 with k × R8 ≤ 8 × window_top. The prediction (CentrePredict) starts from 8 × R8 and k = 8, and each cycle either stops, where the product fits or k is at the floor, or takes R8 off the product and one off k: at most seven cycles of an 11-bit subtract and compare, no divider and no multiplier. If k is below 8, the sequencer sets it, settles for step_cycles at the restart code, k / 8 of the way from CENTRE's start code to the midpoint of the last two edges, and finds both edges again from there (the section on lopsided ranges below gives why not from the midpoint itself). While that range is above window_top and k is above kmin, k falls by one eighth and both edges are found again; a range still above the top at kmin is kept there. The last k stays, and the code is centred as before. A range below window_bottom at k = 8 is kept and raises narrow (STATUS.NARROW), which is not a failure; a range below the window at a lower k is kept without the flag. The window is 20 to 28 codes at reset (WINDOW), about 12 to 17 MHz at 0.6 MHz a code, and kmin is 5 eighths (STRENGTH_MIN); the sections below give why. With kmin = 8 the strength stays full. The registers are in doc/registers.md: FORCE.STRENGTH (k − 1, forced while RUN is low), the read-only STRENGTH (k − 1), WINDOW and STRENGTH_MIN (kmin in eighths, a write of 0 clamped to 1 and one above 8 to 8). The sequencer takes kmin − 1 on strength_floor. firmware/bringup.c reports the strength in eighths (eighths=k) and the narrow flag on lock.

The earlier cut (commit 07460c2) had four equal slices as a thermometer and dropped one slice a time from full strength. With the prediction, a start-up measures two pairs of edges in most cases, however far the range lies above the window.

## A floor on k: the tracking dither grows as k falls

What failed: with no floor and the window of 16 to 24 codes, the model bench's dither row (≤ 0.3 ps pp) missed at ff, 0.5674 ps at 2 eighths on the rising ramp and 3 on the falling one (build/run_trim2_model_ff); it had read 0.201 ps at full strength. The row was met before the trim and must stay met at every corner.

Cause: the pull back toward the lock point scales with k / 8, so the same ripple of the tank frequency moves the phase further at a low k (doc/notes/trim-dither.md). The dither against k:

| Corner, ramp | k | Dither, ps | Run |
|---|---|---|---|
| ff, rising | 2 | 0.567 | build/run_trim2_model_ff |
| ff, falling | 3 | 0.518 | build/run_trim2_model_ff |
| ff, rising | 4 | 0.364 | build/run_trim2_ffcheck (ramp_rising_top40) |
| ff, falling | 5 | 0.279 | build/run_trim2_ffcheck (ramp_falling_top40) |
| ff | 8 | 0.201 | the datasheet's run of 48448c3 |
| tt, worst of both ramps | 5 | 0.285 | build/run_trim2_model_tt |
| tt | 8 | 0.196 | the datasheet's run of 48448c3 |

Fix: a floor kmin on k, 5 eighths at reset (STRENGTH_MIN), the lowest k at which these runs met the row. The prediction is max(kmin, the rule's k), and the step of one eighth stops at kmin. At ff the range at 5 eighths lies above the window's top, which is kept: the floor trades the window for the dither.

## The window in codes: the DAC's code step where CENTRE runs

The window of 16 to 24 codes was set from the osc bench's code step at mid-code, 0.76 MHz (doc/notes/bank-gate-rc.md), as 12 to 18 MHz. On the model bench the edges that CENTRE finds lie more codes apart than that step gives. R8, the span of codes that CENTRE swept at k = 8 in each deck's waves of build/run_trim2_model_* (v(code) while v(state) is 5 and v(eighths) is 8), against the model's full-strength range printed in the same run:

| Corner | Model range, MHz | R8: rising ramp, falling ramp, cold start | MHz a code |
|---|---|---|---|
| tt | 20.51 | 38, 34, 33 | 0.54 to 0.62 |
| ss | 12.75 | 23, 20, 18 | 0.55 to 0.71 |
| ff | 35.01 | 69, 55, 68 | 0.51 to 0.64 |

These ratios hold the DAC's code step where CENTRE runs and the share of the range at which the sweep meets its slip, which the waves do not part. At 0.5 MHz a code the window of 16 to 24 codes is 8 to 12 MHz, not 12 to 18. The window was then set to 24 to 36 codes (WINDOW 0x2418), about 12 to 18 MHz at 0.5 MHz a code.

### The window at 20 to 28 codes: the push at tt

What failed: the window of 24 to 36 codes left full strength at tt on both cold starts and the falling ramp and 7 eighths on the rising one (build/run_trim3_model_tt), where the lock bench's push at the middle of the range reads 0.036 rad against the budget's 0.03 (doc/datasheet.md, at full strength).

Cause: the ratios above lie between 0.51 and 0.71 MHz a code, so 24 to 36 codes is about 14 to 22 MHz at tt, and tt's full-strength range, 33 to 38 codes, lies inside it. Taken in proportion to k, the push at tt meets 0.03 rad from about 6 eighths down (0.036 × 6 / 8 = 0.027; 7 eighths gives 0.0315), a range of about 16 MHz in all (6 / 8 of 20.51 MHz). This is an estimate: the lock bench has not been run at a trimmed strength.

Fix: the window is 20 to 28 codes at reset (WINDOW 0x1C14), about 12 to 17 MHz at 0.6 MHz a code. At tt the rule gives 6 eighths for 33 and 34 codes (6 × 34 ≤ 8 × 28 < 7 × 33) and 5 for 38 (5 × 38 ≤ 8 × 28 < 6 × 38). ss's full-strength range, 18 to 23 codes, is kept at 8 eighths, and at ff the floor of 5 eighths still binds.

## d_cosim wrappers

rtl/loiva_cosim.sv, the preset wrapper of the whole transistor deck, holds the forced strength at 8 and keeps inj_s inside, since both of its vectors are full; a transistor deck ties the strength enables as presets beside the injector, and loiva.model.Preset takes the strength k (8 by default).

rtl/loiva_cosim_sequence.sv and rtl/loiva_cosim_bringup.sv give k − 1 on a second output vector of three bits, strength, since the 32-bit vector was full and the shim writes each bit with a 32-bit shift. The shim takes the ports in the order of Verilator's header, where the 3-bit port comes first (build/cosim/loiva_cosim_sequence.build/_obj_dir/outputs.h: `VL_DATA(8,strength,2,0)` before `VL_DATA(,outputs,31,0)`), so a d_cosim instance lists strength's three nodes, top bit first, then the 32 bits. Bits 1:0 of the 32-bit vector, which carried the slice count, are low.

rtl/loiva_cosim_sequence.sv takes the window as WindowTop and WindowBottom (36 and 24) and the floor as StrengthMin (5, in eighths, held to 1 to 8 as the register holds it). rtl/loiva_cosim_bringup.sv takes them from the register block's reset values, and rtl/loiva_cosim.sv ties the floor at 8, since its strength stays full.

| Output vector | Bits |
|---|---|
| strength, k − 1 | 2:0 of the first vector |
| band | 31:28 |
| dac | 27:20 |
| trim | 19:13 |
| tspc_en, samp_en, inj_en, osc_en, bias_en | 12:8 |
| lock, lol | 7:6 |
| narrow | 5 |
| state | 4:2 |
| unused, low | 1:0 |

## Model

model/loiva_adler.va's strength terminal is k / 8. It scales the pull, so the lock range scales with it exactly, and the rate factor's excess over 1, which is right to first order in the map's slope. The deck decodes k from the wrapper's three nodes (node eighths) or sets it from Preset.strength, and Parameters.lock_range(k) gives the range at k. tests/test_model.py checks the range at k = 8, 4, 2 and 1 (7.958 MHz each way at full strength for its 0.2 rad map), that k = 4 at a quarter of the full range and k = 2 at an eighth of it both lock at 0.5 asin 0.5 within 2 mrad, that 0.3 of the full range slips at k = 2 (1.2 times its range) and holds at 0.5 asin 0.6 at k = 4, and that k of 0, 9, −1, 2.0, True and None fail.

## The predicted k did not lock on a lopsided range

What failed: on the model bench at ff, with a first cut in eighths that measured the predicted k again from the midpoint, both cold starts at −40 °C measured R8 at k = 8, predicted 2 eighths, and never found the edges at k = 2: CENTRE ran to centre_limit and FAIL at 2350 µs, so the loss-of-lock row had no lock to step from (lol_us 10, missed). build/run_trim2_ffcheck/midpoint repeats it from that run's loss_up deck with that cut's sequencer.

Cause: the range shrinks with k toward the free-running zero, not toward its own middle. At ff and −40 °C the model's range is +24.1 / −10.9 MHz at k = 8, so the midpoint of the k = 8 edges lies +6.6 MHz from the zero, and the range at k = 2 is +6.0 / −2.7 MHz: the midpoint lies outside it and the loop slips there. In that run the start code was 106, the midpoint 119.

Fix: the predicted k is measured from the restart code, the start code plus k / 8 of the midpoint's offset from it, formed in the prediction's cycles by taking the offset off 8 times itself once a try, as R8. CENTRE's start code comes from band search, close to the free-running zero, so the restart code is close to the middle of the range at k. Each later step of one eighth still starts from the midpoint of the last edges, which stays inside the range one eighth down (k (up − down) / 2 ≤ (k − 1) up for k ≥ 2). The same ff cold start, run again from its deck with the fix (build/run_trim2_ffcheck/loss_up), restarted at code 109 and locked at 1521.5 µs at k = 2. tests/rtl/tb_loiva_strength.sv has a lopsided range either way (56 codes up and 8 down at k = 8, and the reverse), which a copy that restarts from the midpoint fails.

This departs from the rule as first set, which measured the predicted k again from the midpoint of the last two edges.

## Re-measuring adds slips in CENTRE

Each edge is a slip, and each new strength adds a pair of edges. tests/rtl/tb_loiva_sequence.sv allows 2 slips and 4 more for each strength change (two at each edge). Its 12 MHz start-ups measure R8 = 34 and predict 6 eighths with the window of 20 to 28 codes.

## Model bench

### Before the floor

The model bench at each corner with the trim and the lock detector's reset lengths (doc/notes/lock-detect-window.md), one run a corner (build/run_trim2_model_tt, build/run_trim2_model_ss, build/run_trim2_model_ff), against the datasheet's figures, which come from the clean-clone run of 48448c3 at full strength:

| Row | tt | ss | ff |
|---|---|---|---|
| strength k, cold starts / rising ramp / falling ramp | 5 / 5 / 5 | 8 / 8 / 8 | 2 / 2 / 3 |
| cold start to lock, µs | 1465.7 | 1384.0 | 1521.5 |
| drift_centre (≤ 0.3), now / before | 0.0348 / 0.006 | 0.0441 / 0.044 | 0.0499 / 0.015 |
| drift_slips (0) | 0 / 0 | 0 / 0 | 0 / 0 |
| loss_of_lock (≤ 2 µs) | 0.2 / 0.1 | 0.2 / 0.2 | 0.2 / 0.2 |
| dither (≤ 0.3 ps) | 0.2853 / 0.196 | 0.1747 / 0.171 | 0.5674, missed / 0.201 |
| drift_spur_max_dbc (no row) | −48.7 | −45.5 | −40.8 |

Both cold starts and both drift ramps, from −40 °C and from 125 °C, lock at every corner with the trim in. drift_centre is in units of the range at the trimmed strength, so it grows as the range shrinks, and stays far inside its row. The dither misses at ff (doc/notes/trim-dither.md). The bench's printed `stepped to ... of the range` reads 2.09 and 2.94 at ff: its sample before the step already holds the step, which at k = 2 is large against the range (no row reads it).

### With the floor and the window of 24 to 36 codes

The model bench at each corner with the floor of 5 eighths and the window of 24 to 36 codes (the sequence wrapper's defaults), one run a corner: build/run_trim3_model_tt, build/run_trim3_model_ss and build/run_trim3_model_ff, against the runs before the floor (build/run_trim2_model_*). R8 and the range in codes at the k left are the spans of codes that CENTRE swept in each deck's waves.

| Row | tt | ss | ff |
|---|---|---|---|
| strength k, cold starts / rising ramp / falling ramp, now / before | 8 / 7 / 8, 5 / 5 / 5 | 8 / 8 / 8, 8 / 8 / 8 | 5 / 5 / 5, 2 / 2 / 3 |
| R8, codes: cold start / rising / falling | 33 / 38 / 34 | 18 / 23 / 20 | 68 / 69 / 55 |
| range at the k left, codes: cold start / rising / falling | 33 / 33 / 34 | 18 / 23 / 20 | 43 / 44 / 36 |
| model's range at the k left, MHz | +11.50 / −9.01 at 8, +10.06 / −7.89 at 7 | +7.42 / −5.33 | +15.09 / −6.79 |
| STATUS.NARROW | 0 | 1, below 24 codes at full strength | 0 |
| cold start to lock, µs | 1419.8 | 1384.0 | 1581.1 |
| drift_centre (≤ 0.3), now / before | 0.0196 / 0.0348 | 0.0442 / 0.0441 | 0.0111 / 0.0499 |
| drift_slips (0) | 0 / 0 | 0 / 0 | 0 / 0 |
| loss_of_lock (≤ 2 µs) | 0.1 / 0.2 | 0.2 / 0.2 | 0.2 / 0.2 |
| dither (≤ 0.3 ps), now / before | 0.2233 / 0.2853 | 0.1656 / 0.1747 | 0.2915 / 0.5674 |
| drift_spur_max_dbc (no row), now / before | −45.7 / −48.7 | −45.5 / −45.5 | −35.6 / −40.8 |

Every row is met at every corner. At ff the floor binds on the cold starts and the rising ramp (the rule gives 4 eighths for 68 and 69 codes) and the range at 5 eighths, 43 and 44 codes, stays above the top; the falling ramp predicts 5 itself (5 × 55 ≤ 8 × 36). The dither at ff, 0.2915 ps, is 0.0085 ps inside the row, so a later change that adds ripple or lowers k at ff can miss it again. At ss the full-strength range, 18 to 23 codes, lies below the new bottom, so the trim keeps 8 eighths and sets STATUS.NARROW, which is not a failure. The ss decks are the same text as before; the dither moved from 0.1747 to 0.1656 ps with k and the code path unchanged, where the narrow output now rises in CENTRE, which changes the d_cosim's event times (786,454 time points against 785,739 on the rising ramp); this cause is not checked further.

### With the window of 20 to 28 codes

The model bench at each corner with the window of 20 to 28 codes and the floor of 5 eighths (the sequence wrapper's defaults), one run a corner: build/run_trim4_model_tt, build/run_trim4_model_ss and build/run_trim4_model_ff, against build/run_trim3_model_* (window of 24 to 36 codes). R8 and the range in codes at the k left are the spans of codes that CENTRE swept in each deck's waves (v(code) while v(state) is 5, at each v(eighths)).

| Row | tt | ss | ff |
|---|---|---|---|
| strength k, cold starts / rising ramp / falling ramp, now / before | 6 / 5 / 6, 8 / 7 / 8 | 8 / 8 / 8, 8 / 8 / 8 | 5 / 5 / 5, 5 / 5 / 5 |
| R8, codes: cold start / rising / falling | 33 / 38 / 34 | 18 / 23 / 20 | 68 / 69 / 55 |
| range at the k left, codes: cold start / rising / falling | 26 / 24 / 25 | 18 / 23 / 20 | 43 / 44 / 36 |
| model's range at the k left, MHz | +8.62 / −6.76 at 6, +7.19 / −5.63 at 5 | +7.42 / −5.33 at 8 | +15.09 / −6.79 at 5 |
| STATUS.NARROW: cold starts / ramps | 0 / 0 | 1 / 0, below 20 codes at full strength on the cold starts only | 0 / 0 |
| cold start to lock, µs, now / before | 1473.9 / 1419.8 | 1384.0 / 1384.0 | 1581.1 / 1581.1 |
| drift_centre (≤ 0.3), now / before | 0.0348 / 0.0196 | 0.0441 / 0.0442 | 0.0111 / 0.0111 |
| drift_slips (0) | 0 / 0 | 0 / 0 | 0 / 0 |
| loss_of_lock (≤ 2 µs), now / before | 0.2 / 0.1 | 0.2 / 0.2 | 0.2 / 0.2 |
| dither (≤ 0.3 ps), now / before | 0.2853 / 0.2233 | 0.1747 / 0.1656 | 0.2915 / 0.2915 |
| drift_spur_max_dbc (no row), now / before | −49.0 / −45.7 | −45.5 / −45.5 | −35.6 / −35.6 |

Every row is met at every corner. At tt the trim now leaves 6 eighths on the cold starts and the falling ramp, inside the window, and 5 on the rising ramp, whose full-strength range is the widest (38 codes); the model's range at 6 eighths is 15.4 MHz in all. The dither at tt rises to 0.2853 ps, the figure of the rising ramp at 5 eighths, the same as before the floor (build/run_trim2_model_tt, 5 eighths on every deck), so it keeps 0.0147 ps of margin; drift_centre, in units of the range at the trimmed strength, rises with it to 0.0348, also as before the floor. At ff nothing changed: the floor binds as before. At ss the strength stays full; the ramps, at 23 and 20 codes, are no longer flagged narrow, and their dither and time points are those of build/run_trim2_model_ss (0.1747 ps, 785,739 time points on the rising ramp), which bears out the narrow flag's event times as the cause of the 0.1656 ps before. The push at tt at 5 and 6 eighths has not been read on the lock bench.

## Verification

| Test | What it checks |
|---|---|
| tests/rtl/tb_loiva_strength.sv | a table loop that measures exactly the range given for each k: with the window of 16 to 24 codes and a floor of 1, ranges equal to the top and the bottom kept at k = 8, 15 flagged narrow; R8 = 25 predicting 7 and a range equal to the top kept there; R8 = 48 predicting exactly 4; R8 = 40 predicting 4, whose range 26 steps to 3; R8 = 250 predicting below one eighth, so 1, kept however wide; a prediction landing below the window kept without the flag; lopsided ranges of R8 = 64 either way, predicting 3 and measured again from 137 and 119; a set window of 30 to 40. With the reset window of 20 to 28 and the floor of 5: R8 = 80 predicting 2, held at 5, whose range 50 is kept; R8 = 37 predicting 6, whose range 30 steps to 5, where the step stops with 29; R8 = 37 with 28 at 6 kept at 6. With a floor of 8: ranges of 80, 24 and 18 kept at full strength, 18 flagged. Each change only after both edges of the strength it leaves, the first to the rule's k (no lower than the floor) from k = 8 and each later one by one eighth from a range above the top, none below the floor; full strength before CENTRE and again in BAND after a slip; the forced strengths 1 to 8 with RUN low and inj_s0 = inj_en |
| tests/test_rtl.py | the test above and eleven changed copies of the sequencer it must fail: no prediction, < for ≤ in the prediction, ≥ for > in the step, no floor at all in the prediction and in the step, the floor ignored (k = 1 as the only floor) in the prediction and in the step, the flag at the bottom itself, no return to full strength on a loss of lock, the predicted k measured from the midpoint, and R8 taken as four times the range |
| tests/rtl/tb_loiva_sequence.sv | the discrete-time loop (0.73 MHz a code) scales its lock range with k / 8, with the window of 20 to 28 codes and the floor of 5: full strength kept at 9 MHz each way (R8 = 26), 6 eighths at 12 MHz (R8 = 34), 5 eighths, the floor, at 24 MHz (R8 = 66, the rule's 3), narrow set with lock at 6, 5 and 4 MHz (R8 = 18, 14 and 12) |
| tests/rtl/tb_loiva_apb.sv, tb_loiva_reset.sv, tb_loiva_logic.sv | WINDOW, FORCE.STRENGTH, STRENGTH, STRENGTH_MIN (reset 5, each write of 0 to 15 clamped to 1 to 8 and on strength_floor, reserved bits ignored) and STATUS.NARROW; no unknown inj_s or narrow in or after reset; forced strengths 1 to 8 |
| benches/logic.py | with the wrapper's window of 20 to 28 codes and floor of 5, at 0.73 MHz a code: residual cases at 9 MHz (R8 25, 8 eighths) and 12 MHz (R8 34, 6), strength_above_window (11 MHz, R8 31, 7 eighths), strength_inside_window (8 MHz, R8 23, 8), strength_below_window (5 MHz, R8 15, 8, narrow, locked), strength_floor (24 MHz, R8 67, the rule's 3 held at 5), R8 as the spans of codes swept in build/run_trim4_logic's waves; every lock case also checks full strength before CENTRE and reads its centring against the range at the k left |
