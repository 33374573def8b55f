# Reference spur in the closed loop

What failed: the closed loop in CI read -32.2 dBc at tt and -31.4 dBc at ff at 250 MHz offset, against the -40 dBc limit, and at ss it did not lock (34.9 degrees peak to peak, 6002.7 MHz). The phase against the pulses repeats every four pulses, with one pulse in four about 5 degrees away from the other three.

Cause: the run presets the tracking code 2 codes above the centre code. With the varactor sized for the DAC's former 0.15 to 1.05 V range, a code is 1.9 to 2.5 MHz near mid-range, so the preset leaves 4.3 to 4.9 MHz of detuning, and the phase correction at each pulse is a sawtooth of about 20 log(4.6 MHz / 250 MHz) = -35 dBc by itself. At ss the same preset sits at the edge of the injector's lock range, so the oscillator slips. The four-pulse pattern comes from the samplers, which fire at every fourth pulse and disturb the tank.

Fix: not made yet, so the row stays pending. Halving the varactor brings a code near the plan's 0.73 MHz, and the lock bench is to measure the samplers' disturbance of the tank.

Attempt 2: the split bench (model settle, then 12 read cycles on transistors started in lock with the code 1 LSB above the settled one) at tt, on an interim cut of the blocks with the first samplers and a start code set by hand, read -36.8 dBc at 250 MHz and -35.4 dBc at 62.5 MHz. The phase against the pulses still stepped by about 5 degrees at every fourth pulse, where the first samplers decide, and it had not reached its periodic state within the 8.6 ns entry. The track-and-hold samplers, which load the tank equally at every pulse, are meant to remove that pattern.

## With the in-lock trim and half an LSB at tt

In run_loop at tt (schematic, circuits of 8c19307, start 153 + 1/2 with trim 29) the spur read −35.59 dBc against the −40 dBc row, with the subharmonic sidebands at −52.69, −57.71 and −60.61 dBc at 62.5, 125 and 187.5 MHz. Half an LSB of the start, about 0.32 MHz, gives about −58 dBc by itself, so the push at the middle of the range sets the spur, about 0.10 rad by 20 log(c / 2π), against the budget's 0.03 (the injector's strength trim and the pulse node hold of the architecture's Budgets). The bench's change made no difference to it: the run before the model's third-harmonic holds (smoke_loop_tt, trim 22) read −35.60 dBc.
