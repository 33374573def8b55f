# Tracking dither at the trimmed strength

What failed: with the strength trim in eighths, the model bench's dither row (the worst 100 µs of phase wander in TRACK along both drift ramps, ≤ 0.3 ps) misses at ff: 0.5674 ps (build/run_trim2_model_ff), with the trim at 2 eighths on the rising ramp and 3 on the falling one. At full strength the same row read 0.201 ps at ff in the datasheet's run (the clean-clone run of 48448c3). At tt the trim leaves 5 eighths and the row reads 0.2853 ps against 0.196 (build/run_trim2_model_tt); at ss it leaves 8 and reads 0.1747 against 0.171 (build/run_trim2_model_ss).

Cause, in part: the phase's pull back toward its lock point scales with k / 8, so the same ripple of the tank frequency, from the DAC's first-order sigma-delta and the bang-bang tracking, moves the phase further at a low k. In the worst 100 µs window of the ff rising ramp, a 2 µs moving average of the wander spans 0.131 ps and what is left after it 0.502 ps, so most of it is faster than 2 µs. At ff the range is lopsided (+24.1 / −10.9 MHz at full strength) and the map carries large higher harmonics (9.1 mrad of pull fit residual), which may raise the phase's sensitivity at the middle of the range further; that is not checked.

Two logic changes were tried on that ramp's deck (build/run_trim2_ffcheck, each a copy of the bench's ramp_rising deck with its own library; neither is in rtl/):

| Change | Library | Dither |
|---|---|---|
| none, first-order sigma-delta | build/cosim/loiva_cosim_sequence.so | 0.567 ps (ramp_rising) |
| second-order error-feedback sigma-delta, codes n − 1 to n + 2 | sd2/loiva_cosim_sequence_sd2.so | 0.325 ps (ramp_rising_sd2); 0.069 ps in the 2 µs average |
| the same, with the tracking step halved | half/half.so | 0.345 ps (ramp_rising_half) |

The same two ramp decks with the window's top raised to 40 codes (a library built with -GWindowTop=40, top40/top40.so) show how the dither follows k at ff, with the first-order sigma-delta:

| Ramp at ff | k | Dither | Run |
|---|---|---|---|
| rising | 2 | 0.567 ps | build/run_trim2_model_ff (ramp_rising) |
| rising | 4 | 0.364 ps | build/run_trim2_ffcheck (ramp_rising_top40) |
| falling | 3 | 0.518 ps | build/run_trim2_model_ff (ramp_falling) |
| falling | 5 | 0.279 ps | build/run_trim2_ffcheck (ramp_falling_top40) |
| either, full strength | 8 | 0.201 ps | the datasheet's run of 48448c3 |

So at ff the row holds from about 5 eighths with the present sigma-delta, and the window of 16 to 24 codes leaves 2 and 3. Neither logic change above meets 0.3 ps at 2 eighths, and a second-order modulator would change the transistor loop's start with the integrator half a code above the settled value (logic-cosim-half.md), so neither was adopted.

Fix: a floor of 5 eighths on the trimmed strength (STRENGTH_MIN, doc/notes/trim-strength.md), with the window moved to 24 to 36 codes. With it the model bench leaves 5 eighths at ff on both ramps and both cold starts, and the row reads 0.2915 ps at ff (build/run_trim3_model_ff), 0.2233 ps at tt at 7 and 8 eighths (build/run_trim3_model_tt) and 0.1656 ps at ss at 8 (build/run_trim3_model_ss).

With the window at 20 to 28 codes (doc/notes/trim-strength.md), which lowers k at tt for the push, the trim leaves 6 eighths at tt on both cold starts and the falling ramp and 5 on the rising ramp, and the row reads 0.2853 ps at tt (build/run_trim4_model_tt), the rising ramp at 5 eighths, as before the floor (build/run_trim2_model_tt); 0.2915 ps at ff at 5 eighths, unchanged (build/run_trim4_model_ff); and 0.1747 ps at ss at 8 (build/run_trim4_model_ss).

| Corner | k: cold starts / rising / falling | Dither, window of 24 to 36 codes (build/run_trim3_model_*) | Dither, window of 20 to 28 codes (build/run_trim4_model_*) |
|---|---|---|---|
| tt | 8 / 7 / 8, now 6 / 5 / 6 | 0.2233 ps | 0.2853 ps |
| ss | 8 / 8 / 8 | 0.1656 ps | 0.1747 ps |
| ff | 5 / 5 / 5 | 0.2915 ps | 0.2915 ps |

Status: met at every corner, with 0.0085 ps of margin at ff and 0.0147 ps at tt. At tt the worst ramp sits on the floor of 5 eighths, so a later change that adds ripple can miss the row at tt as well as at ff. The sigma-delta and tracking changes above were not taken further.
