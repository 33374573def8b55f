# Step bench entered with the step

The step bench's transistor run now starts in lock with the reference 30 degrees of the carrier later than the settled placement from its first pulse on, so the step is its entry and no settled pulses come before it, and it reads the relock over two of the model's time constants instead of three (commit cd6549d). The same start as the loop bench's: the model's in-lock trim, the integrator half an LSB above the settled code, the code moved by the whole deck's offset from the model's table.

## The settled phase

The run has no settled pulses before the step, and two time constants leave e^-2 of the step, about 4 degrees of 30, in its last pulses, so neither gives the phase the relock heads for. The model's settled phase is not it either: at tt the loop run's transistors lock about 2 degrees from the model (loop-held-error.md), and at 4 degrees of error a 1.4 degree difference in the settled phase moves a fit of log |error| by 14 % (figures below), most of the 20 % row. The bench therefore takes the time constant from the changes between successive pulses, which decay as the error does whatever the settled phase, and prints the settled phase that the decay extrapolates to. The model's relock is read the same way over the same pulses, so the comparison is like for like.

## Figures at tt

Run run_step, circuits of 8c19307, schematic for the transistor part, model for the start and the model's side.

| Figure | Value |
|---|---|
| start (model, then recentred) | band 8, code 153 + 1/2, trim 29, table_offset +1.07 MHz |
| phases after pulses 0 to 5 (schematic) | −18.14, −10.54, −4.94, −1.12, +1.59, +3.43 deg |
| settled phase extrapolated from them (schematic) | +7.73 deg |
| model's settled phase at the start (model) | +9.14 deg |
| transistors' time constant (schematic) | 11.23 ns |
| model's time constant, same pulses and estimator (model) | 10.75 ns |
| model's time constant over three of its own time constants against its settled phase (model) | 9.91 ns |
| error_pct (model_agreement, at most 20) | 4.25 %, met |
| whole-deck run (schematic) | 14,942 time points, 172 s of CPU |

Against the model's settled phase, log |error| over the same six pulses would give 12.71 ns, and against the extrapolated one 11.11 ns. The first phase lies 25.9 degrees from the extrapolated settled phase rather than 30, because the first pulse has already corrected part of the step when the phase is read between 1 and 3 ns after it. The other corners were not run.
