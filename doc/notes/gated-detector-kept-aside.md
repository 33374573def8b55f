# Gated detector: built, run, kept aside

The tracking loop holds the oscillator at the middle of its lock range, which is lopsided, so the per-pulse push leaves a sawtooth spur. A pulse-gated detector senses the free-running detuning itself. Once every GATE_PERIOD pulses the pulse before a sampling pulse is skipped, so the tank free-runs for one reference period and the centre front end holds ψ + 2π Δf T in place of ψ. The same front end at the same instant decides both frames, so hold skew, hold drift and comparator offset drop out of the gated step. Normal frames' decisions drive the centre sampler's trim as a threshold loop, and gated frames' decisions, XOR quad, drive the tracking integrator.

The pulse generator's gate and the lock bench's gated reading are in the design (1d9c974, 1fa9f9f, doc/notes/lock-gated-detector.md). The logic, the model and the loop that use them were built and run, and then kept out of the design by 2d170a8, because rows that the design meets today missed with them.

## What was built

Commits on main, each with its notes as they stand there:

| Commits | Part |
|---|---|
| 7ddf6b8 to f4202fd | the logic: the gate schedule (GATE register at 0x06, GATE_PERIOD = 8 << PERIOD, 16 at reset), each decision flagged with its frame's gate, a threshold loop on normal frames in 1/16 of a trim code (rtl/loiva_trim_loop.sv), the integrator moved by gated decisions only with a step of GATE_PERIOD / 4 fraction LSBs, CENTRE's lock edges kept as the range check and a zero search on gated decisions with a step four times the normal one, the lock detector on gated decisions, gate on the d_cosim wrappers, RTL tests of the schedule at every period and both lock points, logic-bench cases with a gated behavioural oscillator (doc/notes/logic-gated-detector.md) |
| 0eb347b to 8c540df | the model: a gate input on the Adler phase that removes the pull for one reference period while the phase integrates the detuning, the skipped period placed against clk62 in the deck, a time point at every sampling instant, and known-answer tests of 2π Δf T at ±2 and +4 MHz (doc/notes/model-gated-frame.md) |
| 3f3084c to eb6abd9 | the loop: the read placed half an LSB above the whole deck's own zero detuning, found by up to three short whole-deck runs in lock, the logic driving the gate and the trim in the whole deck, 16 read cycles that hold one gated frame, and decision_sign on gated decisions (doc/notes/loop-read-detuning.md, doc/notes/loop-gated-read.md) |

2d170a8 takes them out again and keeps the loop's readers of 9e8f76c.

## What the runs showed

The gated step itself works on transistors. The lock bench on the extracted core puts the gated step's zero within 0.25 MHz of zero detuning at every corner and both temperature ends (lock-gated-detector.md).

| Bench, corner | Figure | Before gating | With the gated detector |
|---|---|---|---|
| logic (model) | logic.failures | 0 | 0 of 13 cases, with the model that gates |
| bringup (model) | bringup.failures | 0 | 0, the lock case at code 137.00 against the model's zero at 136.99 |
| model, tt | drift_centre, dither | 0.006, 0.196 ps | 0.031, 0.359 ps (dither missed) |
| model, ss | drift_centre, dither | 0.044, 0.171 ps | 0.047, 0.254 ps |
| model, ff | every row | met | no figure: every cold start failed in CENTRE |
| model, tt | CPU | 361 s | 1,299 s |
| loop, tt (ungated logic at zero detuning, 3f3084c) | spur_dbc on ckp − ckn, detuning_mhz, decisions up | −37.3 dBc, +3.63 MHz, 0 of 3 | −65.9 dBc, +0.14 MHz, 3 of 3 |
| loop, tt / ss / ff (gated, ef13b1a and ec635d7) | spur_dbc on ckp − ckn | | −55.6 / −12.9 / −57.6 dBc |
| loop, tt / ss / ff (gated) | detuning_mhz | | +0.53 / +0.56 / +0.31 MHz |

All runs are single-bench runs on the extracted core and the model at the corner, in the branches' own trees.

## Why it is kept aside

- At ff CENTRE's in-lock trim at zero detuning ends on an end code. The fitted push (0.131 rad a pulse) puts the lock point at zero detuning 23.4 degrees from the lock point at the middle of the range, where the centre front end holds. There the normal frames hold −101.6 mV on the model, and with the 30 mV worst untrimmed offset the threshold needs 66 codes against the end code 63. The lock bench's transistors hold −219 mV (tank-referred) at −40 °C a few hundred kHz from zero detuning at ff, so the trim's range cannot reach it either. So drift_centre, drift_slips, loss_of_lock and dither, which the design meets at ff today, would give no figure.
- At tt the tracking dither reads 0.359 ps against 0.3. The loop sits 0.17 to 0.25 MHz off zero along the ramps, since the integrator must slew against the drift, and the threshold rests on two trim codes about 2 mV apart, which is about 0.4 MHz of gated step.
- In the whole deck at tt the one gated decision stepped the code up at +0.53 MHz, since the start trim put the comparator's threshold below both frames' held voltages, so decision_sign would miss.
- The model's time point at every sampling instant makes a 10 ms ramp take about 8.5 million points, 450 to 480 s, against 37 s.

## What it needs

- A smaller push at ff, so that the lock point at zero detuning lies within the trim's reach of the hold: the strength trim in eighths (doc/notes/strength-trim-kept-aside.md) or a pulse-width trim, or a centre hold placed near the lock point at zero detuning in place of the middle of the range.
- A finer threshold for the gated step (a smaller trim step near the threshold loop's rest, or the threshold loop's fraction reaching the comparator), or a faster integrator, for the dither.
- The loop's start trim taken where the threshold loop settles on the deck's held voltages.
- A cheaper way to place the gated period in the model than a time point at every sampling instant.
