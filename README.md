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

Every figure below names the bench that made it and its source. They come from a clean-clone run of `make test` on commit 7e494bb, which ended SIGNOFF OPEN on both configurations. Schematic means transistor-level SPICE with junction areas and estimated wire loads, and no layout. Extracted means the drawn oscillator core and bank with the rest of the tank as schematics. Model means the behavioural loop fitted to short transistor decks at the same corner. doc/datasheet.md gives every row, the blocks, the noise, the layout and the power.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low, band_high | ≤ 5.85, ≥ 6.15 GHz | 5.649, 6.498 | 5.505, 6.382 | 5.798, 6.562 | schematic, `osc` |
| band_overlap, dac_span | ≥ 1, ≥ 0 MHz | 94.5, 9.94 | 99.3, 6.32 | 83.5, 8.55 | schematic, `osc` |
| band_cover, band_overlap of the drawn core | ≥ 0, ≥ 1 MHz | 10.4, 92.1 | −107.5, 95.0 | 96.4, 83.5 | extracted, `cover` |
| divider | 0 errors | 0 | 0 | 0 | schematic, `osc` |
| lock_up, lock_down | ≥ 4 MHz | 10.96, 10.34 | 4.38, 7.11 | 25.11, 13.12 | schematic, `lock` |
| sampler_offset, sampler_trimmed | ≤ 30, ≤ 3 mV | 25.7, 1.75 | | | schematic, `sampler`, 20 samples at tt |
| dac_dnl | ≤ 0.5 LSB | 0.21 | | | schematic, `vdac`, 20 samples at tt |
| lock_typical, lock_corners | ≤ 20 deg pp | 2.41 | 4.27 | 3.03 | schematic, `loop` |
| spur | ≤ −40 dBc | −35.5 | −39.2 | −32.7 | schematic, `loop` |
| power | ≤ 30 mW at tt | 14.3 | 10.5 | 16.9 | schematic, `loop` |
| jitter | ≤ 1.5 ps | 0.159 | 0.177 | 0.155 | estimate on the schematic, `budget` |
| drift_centre, drift_slips | ≤ 0.3, 0 | 0.031, 0 | 0.031, 0 | 0.015, 0 | model, `model` |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.2 | 0.2 | model, `model` |
| model_agreement | ≤ 20 % | 4.4 | no figure | 25.2 | model and schematic, `step` |
| pulling beat, comb step | 79.6 to 80.4 kHz, 9.44 to 9.64 dB | 80.00, 9.54 | | | synthetic, `pulling` |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL, `logic` |

The oscillator's coverage on the schematic, the DAC's resolution and span and the lock range are met at every corner, and the sampler's matching at typical. The loop on transistors holds its phase within 4.3 degrees peak to peak at every corner, and every sampler decision steps the code down from half an LSB above the settled code, with the trim that the model's in-lock search finds. On the model the drift rows are met at every corner. The jitter estimate is about 0.16 to 0.18 ps. The spur misses at every corner, because the per-pulse push at the middle of the lock range is not yet trimmed, and the centre hold's distance from the phase-response zero still moves with temperature. The drawn core passes DRC and LVS, and its coverage misses at ss on the extracted cells, which are not yet in the whole design's benches. The logic's flow and the bring-up routine are not built yet. Every open row stands in signoff/pending with its figure and cause.

## Running it

The project needs the machine's sign-off command `signoff`, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it exits 0. SIGNOFF FAIL exits 1.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the logic for d_cosim and the model, and runs the `loop` bench at the typical corner | about 17 minutes on one core |
| `make test` | what CI runs: installs the Python packages, builds the logic, the model and the drawn core from source, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending | 38 to 46 minutes on 8 cores (doc/cpu_time.md) |

A bench prints nothing on the terminal until it ends. While it runs, its own output grows in build/signoff/loiva/spec/BENCH/CORNER/command.log (for `make loop`, build/signoff/loiva/spec/loop/tt/command.log), beside the decks and logs of its ngspice runs. When it ends, `signoff sim` prints every figure and each row's verdict.

`signoff sim` exits 1 whenever a row misses, pending or not, so `make loop` ends in make's "Error 1" after a complete run while the spur row misses. That is the row's verdict, not a broken build: read the figures above it, and signoff/pending for the rows that are known to miss. A bench that fails to run prints its own error and leaves no figures.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, loiva_top joining them |
| layout/ | the script that draws the oscillator core and bank from the kit's PCells, and its picture script |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog logic, one module a file |
| model/ | Verilog-A Adler oscillator of the behavioural loop |
| loiva/ | Python measurements, the deck writing of the benches and the noise budget |
| signoff/ | sign-off configurations (loiva.toml for the whole design, core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | datasheet, design review table, CPU record, design notes and the generated plots |
