# Lock detector windows against the limit cycle

What failed: with the strength trim's earlier cut (four equal slices, commit 07460c2), the model bench's cold ramp at −40 °C at tt reached TRACK with two slices of four, and lock never asserted in 10 ms, so the drift ramp never started (`model: ramp_rising never locked`).

## Cause, confirmed on saved decisions

The failing run's deck (ramp_rising.sp of that tt run) was run again to 2.5 ms with the earlier cut's logic and ngspice's `eprvcd` on d_clk62, d_samp, d_quad, the state and lock (build/run_trim2_lockdet: decisions.vcd, then cycles.txt, one line a clk62 edge). TRACK began at 1510.0 µs with two slices on. build/run_trim2_lockdet/tb_replay.sv replays those decisions through rtl/loiva_lock_detect.sv, with the registers of loiva_logic ahead of it and the detector enabled from TRACK:

| Figure, TRACK to 2.5 ms | Value |
|---|---|
| decisions | 61,875, 49.95 % ones |
| runs of one sign of e | 22.0 decisions on average, 21 to 23 from the 10th to the 90th percentile (0.35 µs) |
| limit cycle | 44 decisions, 0.70 µs |
| windows of 64 decisions | 966, no slip |
| windows above the balance of 16 | 218 (22.6 %), imbalances from 0 to 22 |
| longest run of good windows | 9 (a count over the same decisions), against 16 needed |
| lock | never |

A window of 64 decisions holds 1.45 limit cycles, so each window starts 20 decisions later in the cycle than the one before, and its imbalance beats from 0 to 22 over about eleven windows. Every window above 16 resets the run of good windows, which never reaches 16. The loop itself was locked: no quad flip, and e balanced over the whole span.

## Fix

A window must span several limit cycles, and the balance bound must follow the window's length. The reset lengths (doc/registers.md, rtl/loiva_apb.sv, and the sequence wrapper's parameters) are now 255 decisions a window, 4 windows and a balance of 64, in place of 64, 16 and 16. The balance keeps its share of the window (64 of 255 against 16 of 64), and lock still takes about 1,020 decisions with no quad flip (16.3 µs). A square-wave limit cycle of P decisions leaves at most P / 2 of imbalance in any window, so every cycle up to 128 decisions (2 µs) passes, and over the replay's decisions in windows of 255 (a count in Python over cycles.txt) the first window in TRACK holds 37, the settling from CENTRE, and every later one 11 or less. rtl/loiva_lock_detect.sv is unchanged.

The detector still refuses a loop that is not locked: any quad flip resets the count, and a window with a flip never counts. A drifting phase either flips quad within the 4 windows or, drifting slower, holds e on one side for a quarter of its beat, far above the balance.

## Checks

| Run | Result |
|---|---|
| build/run_trim2_lockdet, replay with 64, 16, 16 | no lock (218 of 966 windows above 16) |
| the same, 255, 4, 64 | lock at 1526.3 µs, 16.3 µs into TRACK |
| the same, 255, 16, 64 | lock at 1575.3 µs |
| tests/rtl/tb_loiva_lock_detect.sv | a 44-decision limit cycle does not lock with 64, 16, 16 and locks with the reset lengths; every limit cycle of 8 to 128 decisions locks; a drifting phase with a beat of 20 to 100,000 decisions never locks in 20,000 cycles; 128, 159 and 96 ones of 255 lock and 160, 95 and 255 do not; the tests of 64, 16, 16 as before |
| tests/rtl/tb_loiva_sequence.sv | a start-up at 4 MHz each way (11 codes, flagged narrow) locks, which did not with windows of 64 (doc/notes/trim-strength.md of 07460c2) |

## The model at the trimmed strength

With the trim in eighths and these lengths the cold ramp at −40 °C at tt locks at 5 eighths (build/run_trim2_model_tt), and every cold start and drift ramp locks at all three corners (doc/notes/trim-strength.md). The smallest strength any corner leaves is 2 eighths, at ff. Its rising ramp's deck, run again to 2.2 ms with the decisions saved (build/run_trim2_lockdet/ramp_rising_ff.sp, cycles_ff.txt), enters TRACK at 1510.4 µs and locks at 1515.7 µs, the windows having counted from the lock wait in CENTRE. There the ramp moves the code from lock on, so e holds 43.6 % ones, in runs of 4 decisions at the median and up to 100; of 169 windows of 255 in TRACK, 5 lie above 64, and of 673 windows of 64, 49 lie above 16. Lock, once set, drops only on a slip, and none came.
