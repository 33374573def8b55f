# Loiva

Loiva is a 6.0 GHz injection-locked LC clock multiplier for the transmit clock of a 12 Gb/s half-rate serial-link transmitter, on IHP SG13G2 1.2 V CMOS. A 250 MHz reference is turned into a narrow pulse at every rising edge, and the pulse shorts the tank of an NMOS cross-coupled LC oscillator through an NMOS injector, so the oscillator locks to the 24th harmonic. At every pulse a track-and-hold front end opens at the middle of the lock range and holds the tank voltage, and a second one holds it about 45 ps later. At every fourth pulse a StrongARM decides on each held voltage. The exclusive-OR of the two decisions is the sign of the oscillator's free-running detuning at either lock point, and a digital integrator steers the varactor DAC until that sign averages to zero. This holds the oscillator at the middle of its lock range, where the injection suppression corner is widest. A sequencer in the logic trims the centre sampler, searches the band with injection off, finds both lock edges and centres the code before tracking.

```
 ref 250 MHz --> pulsegen --pulse--> inj ==+                    +--> buf --> ckp/ckn 6.0 GHz
                  |   |                    ||                    |
                  |   +--sclk, qclk------> samplers <== outp/outn <== osc + coil + bank + var
                  |                          | samp, quad  ||                   ^       ^
                  +--clk62--+                v             ++==> div2 > div12 > div4 -- div62
                            +---------> logic (62.5 MHz) <--------------------------+   |
                                         | band[3:0] --------------------> bank         |
                                         | dac[7:0] --> vdac --vtune--------------------+
                                         | trim[6:0] -> centre sampler    enables -> blocks
```

## Results

Every figure below names the bench that made it and its source, from a clean-clone run of `make test` on this revision. Schematic means transistor-level SPICE with junction areas and estimated wire loads, and no layout. Model means the behavioural loop fitted to short transistor decks at the same corner. doc/datasheet.md gives every row, the blocks and the power.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low, band_high | ≤ 5.85, ≥ 6.15 GHz | 5.300, 6.403 | 5.161, 6.245 | 5.456, 6.491 | schematic, `osc` |
| band_overlap, dac_span | ≥ 1, ≥ 0 MHz | 69.7, 39.4 | 41.6, 14.3 | 84.6, 34.2 | schematic, `osc` |
| divider | 0 errors | 0 | 2 | 0 | schematic, `osc` |
| lock_up, lock_down | ≥ 4 MHz | 17.2, 4.75 | 8.55, 3.51 | 31.5, 8.6 | schematic, `lock` |
| sampler_offset, sampler_trimmed | ≤ 30, ≤ 3 mV | 25.7, 1.75 | | | schematic, `sampler`, 20 samples |
| dac_dnl | ≤ 0.5 LSB | 0.21 | | | schematic, `vdac`, 20 samples |
| lock_typical, lock_corners | ≤ 20 deg pp | 1.11 | 1.76 | 2.03 | schematic, `loop` |
| spur | ≤ −40 dBc | −33.0 | −36.7 | −23.8 | schematic, `loop` |
| power | ≤ 30 mW at tt | 14.3 | 10.6 | 17.0 | schematic, `loop` |
| drift_centre, drift_slips | ≤ 0.3, 0 | 24.6, 4 | 70.7, 30969 | 9.91, 2 | model, `model` |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.3 | 0.2 | model, `model` |
| model_agreement | ≤ 20 % | 7.3 | 28.3 | 88.3 | model and schematic, `step` |
| pulling beat, comb step | 79.6 to 80.4 kHz, 9.44 to 9.64 dB | 80.00, 9.54 | | | synthetic, `pulling` |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL, `logic` |

The oscillator's coverage, the DAC's resolution and the sampler's matching are met at every corner, and the loop on transistors holds its phase within 2.1 degrees peak to peak at every corner, with every sampler decision stepping the code the right way. The lock range is lopsided, because each pulse still pushes the phase by about 0.16 rad at the middle of the range at tt, and that push also sets the spur. On the model the DAC span is too short for a full temperature ramp from −40 °C. A stiffer hold of the injector's switch gate and a smaller bank step with a temperature-shaped varactor tap answer both in the lock, osc and model benches (doc/notes/inj-phase-push.md, doc/notes/tank-span-drift.md), and wait on the loop bench, whose decisions with them all stepped the code up (doc/notes/loop-decision-sign.md). jitter, bring-up and the logic's flow are not built yet. Every open row stands in signoff/pending with its figure and cause.

## Running it

The project needs the machine's sign-off command `signoff`, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it exits 0. SIGNOFF FAIL exits 1.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the logic for d_cosim and the model, and runs the `loop` bench at the typical corner | about 20 minutes on one core |
| `make test` | what CI runs: installs the Python packages, builds everything from source, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending | 40 to 70 minutes on 8 cores (doc/cpu_time.md) |

A bench prints nothing on the terminal until it ends. While it runs, its own output grows in build/signoff/loiva/spec/BENCH/CORNER/command.log (for `make loop`, build/signoff/loiva/spec/loop/tt/command.log), beside the decks and logs of its ngspice runs. When it ends, `signoff sim` prints every figure and each row's verdict.

`signoff sim` exits 1 whenever a row misses, pending or not, so `make loop` ends in make's "Error 1" after a complete run while the spur row misses. That is the row's verdict, not a broken build: read the figures above it, and signoff/pending for the rows that are known to miss. A bench that fails to run prints its own error and leaves no figures.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, loiva_top joining them |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog logic, one module a file |
| model/ | Verilog-A Adler oscillator of the behavioural loop |
| loiva/ | Python measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | datasheet, design review table and design notes |
