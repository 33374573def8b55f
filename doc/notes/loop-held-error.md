# Centre held voltage below the model's at tt

What failed: in the loop bench at tt (run_loop, circuits of 8c19307, schematic for the transistor part, model for the start), held_error read 11.09 mV against the 10 mV row, while every decision stepped down.

| Figure | Value |
|---|---|
| model's held voltage at 155 + 1/2 with trim 29, as hold_p − hold_n (model) | +52.74 mV |
| centre held voltage at the decisions at 20.8, 36.8 and 52.8 ns (schematic) | +41.65, +46.91, +46.41 mV |
| start code after recentring, table_offset (schematic) | 153 + 1/2, +1.07 MHz |
| whole deck's detuning at 153 + 1/2 against the model's at 155 + 1/2, by the probe and the table | −0.22 MHz |
| phase at the first pulse, mean phase over the read cycles (schematic) | 4.77 deg, 7.02 deg |
| model's phase at the start (model) | 9.14 deg |

What the printed figures show:

- The first decision holds 5.3 mV less than the other two, which agree within 0.5 mV, so the first decision, 12 ns into the read cycles, still carries the start's settling. The phase at the first pulse is 2.3 degrees from the read cycles' mean, and the step bench's relock time constant at the same start is 11.2 ns (loop-step-entry.md), which leaves about 0.4 degrees, about 2 mV, at 20.8 ns. The rest of the first decision's 5.3 mV is not accounted for.
- The two later decisions lie 5.8 and 6.3 mV below the model's value. The recentring leaves the whole deck 0.22 MHz slower than the model's start, and on the model's slope near the start (4.3 degrees a MHz, 5.0 mV a degree) that would raise the held voltage by about 4.7 mV, so at a matched detuning the transistors would lie about 11 mV below the model: their lock point sits about 2 degrees later in the tank's cycle than the model's for the same detuning. The mean phase over the read cycles, 7.0 degrees against the model's 9.1, says the same.

Cause: not found. Two differences between the model's fit and the whole deck are known and not yet measured for their share: the per-pulse map and the held voltages come from band 8 at code 128 with 417 mV of tank swing, while the whole deck runs in band 8 at code 153, whose tank deck swings 462 mV; and the probe reads the free-running frequency without the pulses, so the injector's own load is in the map only through its constant term.

Fix: none made. The bench reads held_error over all three decisions as the row is defined. A read of the held voltage a cycle later, or the model's prediction taken at the whole deck's detuning after recentring (code + 1/2 and the 0.22 MHz left), would each change what the row judges, so neither was taken. The other corners were not run.
