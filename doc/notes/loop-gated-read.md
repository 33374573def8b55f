# Gated frames in the loop's read cycles

The whole deck's logic now drives the top level's gate input and the centre sampler's trim. Once every GATE_PERIOD pulses (16 at reset) the logic raises gate for one clk62 cycle, the pulse before the next sampling pulse is skipped, and that sampling pulse's decision is a gated one. Only gated decisions step the tracking code. Normal decisions step the threshold loop, a sixteenth of a trim code each.

The bench reads 16 reference cycles, which hold exactly one gated frame whatever the gate's phase, so the spur is read over a whole period of the gating pattern. The sidebands at 62.5, 125, 187.5 and 250 MHz are 4, 8, 12 and 16 bins of the 16-cycle window. With the logic's reset 1 ns after the first reference edge, gate first rises at the third clk62 edge (42.7 ns at tt), pulse 12 is skipped, and the decision on pulse 13 (52.8 ns) is gated.

The reader finds the skipped pulse on the pulse node itself, as a gap of two reference periods, and counts a decision as gated when the pulse before its sampling pulse was skipped. decisions_up counts gated decisions that step the code up. held_error compares the normal decisions only, since the model predicts a normal frame's held voltage, and gated_held_mv is printed beside it. A read without a gated decision fails the bench.

The threshold loop moves too slowly to find its rest within the run, so the start trim is the code at which it rests for the deck's own normal held voltage, read in the last zero-detuning run.

## What was found

The pulse generator on this branch has the gate port but does not use it yet, so no pulse is skipped. The sign-off run at tt (ef13b1a, extracted core) read four normal decisions and failed on the missing gated decision, as it should.

A hand run at tt of ec635d7, with the pulse generator's gated cut of 1d9c974 put in the netlist and otherwise as the sign-off run, skipped pulse 12 and read one gated decision.

| Figure at tt | ef13b1a, pulse generator without the skip | ec635d7, gated pulse generator | 329436d, gated pulse generator |
|---|---|---|---|
| start code, trim | 136 + 1/2, 42 | 136 + 1/2, 49 | 136 + 1/2, 50 |
| detuning_mhz | +0.53 | +0.53 | +0.53 |
| decisions (gated) | 4 (0) | 4 (1) | 4 (1) |
| gated decision | none | samp 1, quad 1, code up | samp 1, quad 1, code up |
| normal held voltages (mV) | +96.8, +100.5, +100.9, +101.1 | +97.3, +100.9, +101.0 | +97.3, +100.9, +101.0 |
| gated_held_mv | none | +98.2 | +98.2 |
| held_error_mv | 8.2 | 7.4 | 7.8 |
| spur_dbc (ckp − ckn) | −55.6 | −55.8 | −55.8 |
| tank_pm_spur_dbc | −50.8 | −51.2 | −51.2 |
| phase_pp_deg | 2.12 | 1.95 | 1.91 |

At +0.53 MHz the gated frame held 2.7 mV below the normal frames around it, about 5 mV a MHz, which is less than two trim codes. The start trim came from the zero-detuning run's held voltage, taken as the comparator's input less 2 mV a trim code, as the model has it. In the first hand run it was read at the first decision after the restart (+98.7 mV, 2.3 mV below the settled value), and in the second at the second decision (+101.3 mV). Both times every decision, normal and gated, gave samp 1, so the transistor comparator's threshold at trim 50 lies below +97.3 mV, at least 2.7 mV from 2 mV a code, and the gated decision stepped the code up. decision_sign therefore misses at tt with the gated pulse generator. The threshold loop would find the comparator's own threshold after about 16 normal decisions a code (0.35 µs a code), far beyond the run, so the start trim must come from the comparator's own transfer on the deck, which is not built.
