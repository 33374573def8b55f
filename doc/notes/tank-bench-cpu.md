# osc bench CPU time

What failed: the osc bench took 1,515 to 1,787 CPU s a corner in the clean-clone run, against its target of 6 CPU minutes. Its deck carried every tank load of loiva_top as its whole subcircuit (both samplers with their StrongARMs, SR latches and trim ladders, div2, the output buffer with its inverter chain, the injector), so it ran at 70 to 145 time points a second against about 640 for the bare tank. Its two divider runs took 42 ns each, of which the first 8 ns only let the loads settle.

## What the bench does now

| Change | Where |
|---|---|
| Each sampler, div2 and the buffer load the tank as their input stage, derived in code from the circuit file | loiva/tank.py (input_stage, reduced_subckt, Deck with reduced=True) |
| The tuning curve of a band that may reach the target range runs in the same upward chain as its DAC span | benches/osc.py (up_chains) |
| The TSPC stages turn on 0.5 ns into the divider run, run for two div62 half periods and turn off again, and the step is read across the turn-off | benches/osc.py, loiva/tank.py (chain_counts, divider_errors) |

The input stage of a load keeps every device that shares a channel or passive path with the tank, and the devices whose gates sit on those nets. For div2 and the buffer it goes one stage further, so that their input devices see their real drain loads and Miller gain. A net that a kept kit cell drives is held by that cell, so the gates on it keep no device. Every other net where the stage was cut off is held by a source at its voltage in an operating point of the whole deck, run once at each temperature. The sampler keeps its front end, both kit inverters, the kick capacitors and the StrongARM input pair, and loses the rest of the StrongARM, the SR latch and the trim ladders. The buffer keeps its input pair, tail and first gain stage with the second stage's gates. div2 keeps its input buffer and the latch clock pairs. The TSPC runs keep div2 whole, since div12 hangs on its output.

A deck of the whole loads and the reduced deck, both started from the same kicked operating point at typical in band 4 at code 128, read 5,989.708 MHz and 5,989.733 MHz over 8 to 10 ns, 0.025 MHz apart. With the buffer and div2 cut at their input devices as well, the reduced deck read 13 MHz high, since their input devices then lost their drain loads, so those two keep one stage more. The reduced deck runs at about 250 time points a second where the whole deck ran 117 on the same machine.

## CPU a corner

| Corner | Before (clean-clone run) | After | Time points after |
|---|---|---|---|
| tt | 1,787 s | 668 to 684 s | 114,046 |
| ss | 1,515 s | 564 to 622 s | 97,425 |
| ff | 1,678 s | 522 to 593 s | 100,970 |

The figures after come from two runs of `signoff sim` at each corner on the shared 8-core machine with five to six other simulations running, the schematic, one ngspice thread a run. Both runs of a corner printed the same figures.

## Where the time still goes

At typical, the two TSPC runs take about 180 s (24,000 points at 138 a second, since div12 and div4 are whole), the 27 C band table and curves about 200 s with their settle run, the two far temperatures about 100 s, the front-end run about 60 s, and the DAC's DC sweep of 256 codes about 38 s. Each of the 90 or so short runs also spends about 0.9 s reading the kit models and expanding the netlist. The bench remains over its target by about 1.8 times, and a further cut needs fewer restarts, which the state shift of doc/notes/tank-restart-state.md needs at every band or code change.

## Figures that moved

The TSPC step now reads +0.07 MHz at typical where it read −0.82 MHz. The old reading compared windows before and after the enable, 8 ns after a restart, and the loads' coupling nodes were still settling (doc/notes/tank-load-settling.md). It is now read 16 to 19 ns after the restart. The DAC span margin at typical moved from 34.8 MHz to 39.4 MHz, since the top code of the bands with a tuning curve is now reached up the curve's chain instead of in one step from the bottom code.
