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

Every figure below names the bench that made it and its source. They come from a clean-clone run of `make test` on commit ada1a48, which ended SIGNOFF PASS on the drawn core's configuration and SIGNOFF OPEN on the whole design's. Extracted core means the drawn oscillator core and bank, extracted with each multi-finger transistor as one device, with the rest of the tank as schematics; every bench whose deck holds the oscillator core simulates it. Schematic means transistor-level SPICE with junction areas and estimated wire loads for what is not drawn. Model means the behavioural loop fitted to short transistor decks at the same corner. doc/datasheet.md gives every row, the ports and registers, the blocks, the noise, the layout, the logic's flow, the crossings and the power.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low, band_high | ≤ 5.85, ≥ 6.15 GHz | 5.598, 6.372 | 5.444, 6.239 | 5.765, 6.470 | extracted core, `osc` |
| band_overlap, dac_span | ≥ 1, ≥ 0 MHz | 92.9, 2.65 | 96.8, 1.21 | 83.4, 1.08 | extracted core, `osc` |
| band_cover, band_overlap of the drawn core | ≥ 0, ≥ 1 MHz | 222.4, 92.9 | 85.3, 96.8 | 84.7, 83.0 | extracted core, `cover` |
| divider, and divider_hot near 6.0 GHz at 125 °C at 1.14 to 1.26 V | 0 errors | 0 | 0 | 0 | extracted core, `osc` |
| lock_up, lock_down, one pulse in 16 skipped | ≥ 4 MHz | 10.90, 8.43 | 4.71, 6.18 | 20.26, 10.66 | extracted core, `lock` |
| sampler_offset, sampler_trimmed | ≤ 30, ≤ 3 mV | 25.7, 1.75 | | | schematic, `sampler`, 20 samples at tt |
| dac_dnl | ≤ 0.5 LSB | 0.21 | | | schematic, `vdac`, 20 samples at tt |
| lock_typical, lock_corners | ≤ 20 deg pp | 2.24 | 2.60 | 2.04 | extracted core, `loop` |
| spur, on ckp − ckn | ≤ −40 dBc | −39.1 | −12.4 | −30.9 | extracted core, `loop` |
| power | ≤ 30 mW at tt | 14.3 | 10.6 | 16.9 | extracted core, `loop` |
| jitter | ≤ 1.5 ps | 0.160 | 0.169 | 0.152 | estimate on the extracted core, `budget` |
| drift_centre, drift_slips | ≤ 0.3, 0 | not met: with +30 mV of untrimmed offset the sequencer fails on the trim's end code (0.265, 0 with −30 mV) | not met: with −30 mV the sequencer fails on the trim's end code (0.700, 0 with +30 mV) | 0.056, 0 | model, `model` |
| drift_failures | 0 | 2, not met | 1, not met | 0 | model, `model` |
| dither | ≤ 0.3 ps pp | no figure, not met | no figure, not met | 0.203 | model, `model` |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.2 | 0.2 | model, `model` |
| held_locked | ≤ 5 mV at tt | no figure: the whole-top runs at −40 °C and 27 °C do not settle (9.9 mV at 125 °C) | | | model and extracted core, `locked` |
| model_agreement | ≤ 20 % | 16.9 | no figure | 41.2 | model and extracted core, `step` |
| pulling beat, comb step | 79.6 to 80.4 kHz, 9.44 to 9.64 dB | 80.00, 9.54 | | | synthetic, `pulling` |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL, `logic` |
| bringup | 0 failures | 0 | | | C routine on the model, `bringup` |
| flow_violations, slack_slow, slack_fast | 0, ≥ 0, ≥ 0 ns | 0, 0.360, 0.161 | | | routed logic, `flow` |

The drawn core is DRC-clean and LVS-matched, and the whole design's benches run on its extraction. Its coverage, the DAC's resolution and span, the band-search divider's count (also near 6.0 GHz at 125 °C over the supply range) and the lock range are met at every corner, the lock range with one pulse in 16 skipped as a gated detector skips it, and the sampler's matching at typical. The loop on transistors holds its phase within 2.6 degrees peak to peak at every corner, and every sampler decision steps the code down from half an LSB above the settled code. The model's drift ramps read both front ends' held curves measured at −40 °C, the corner and 125 °C, each with its value at the middle of the lock range taken from a tank deck locked there. On them drift_centre is not met at tt or ss. At tt the centre front end holds −94.4 mV at the middle of the range (−107.1 mV at −40 °C where band search places the code), so with +30 mV of untrimmed offset the in-lock trim ends on its end code and the sequencer fails, and with −30 mV the rising ramp reads 0.265. At ss, −40 °C, in band 5 it holds −207.8 mV and the sequencer fails the same way with −30 mV. At ff the drift rows and the tracking dither (0.203 ps peak to peak) are met. The centre front end holds about 9 ps before the zero of its locked held voltage at tt, and three changes of the hold's timing each met tt or ss but never both (doc/notes/drift-centre-hold-attempts.md). The whole top level locked at the middle of the range does not settle within 44 pulses at −40 °C and 27 °C, so held_locked has no figure (doc/notes/model-locked-held.md). The jitter estimate is 0.15 to 0.17 ps. The logic with its register port routes through the kit's stock flow with no violation and positive slack at both corners, and the C bring-up routine locks the model and reports the failure of band search with the reference 4 % off.

The spur is read where the transmitter takes the clock, on ckp − ckn, and misses at every corner. The loop still holds the middle of the lock range, 2.3 to 7.0 MHz from 24 × fref in these runs, so the sawtooth of that detuning sets the spur at tt and ff, and at ss the buffer itself turns each pulse's common-mode step into a skew between ckp and ckn (doc/notes/buf-pulse-sideband.md). The pulse generator can skip the pulse before a sampling pulse, and the lock bench shows that the gated frame's held voltage equals the normal frames' within 0.25 MHz of zero detuning at every corner, so a gated detector can hold zero detuning. The logic, the model and the loop that use it were built and kept aside (doc/notes/gated-detector-kept-aside.md), since at ff the sampler's trim cannot reach the normal frames' held voltage at zero detuning with the injection at full strength. Every open row stands in signoff/pending with its figure and cause.

## Running it

The project needs the machine's sign-off command `signoff`, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it exits 0. SIGNOFF FAIL exits 1.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the logic for d_cosim and the model, and runs the `loop` bench at the typical corner | about 17 minutes on one core |
| `make test` | what CI runs: installs the Python packages, builds the logic, the model, the drawn core and its extraction, and the logic's routed layout from source, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending | about 100 minutes on 8 cores, of CI's 120 (doc/cpu_time.md) |

Other targets: `make layout` draws the core, `make extract` extracts it with Magic through `signoff extract` and joins each transistor's fingers (layout/merge_fingers.py), `make layout-plot` draws doc/layout.png, `make flow` runs the logic through the kit's stock OpenROAD flow (doc/flow.md), and `make crossings` runs the block benches at the crossings of the specification's ranges and writes doc/crossings.md (outside CI, about an hour on 3 cores).

A bench prints nothing on the terminal until it ends. While it runs, its own output grows in build/signoff/loiva/spec/BENCH/CORNER/command.log (for `make loop`, build/signoff/loiva/spec/loop/tt/command.log), beside the decks and logs of its ngspice runs. When it ends, `signoff sim` prints every figure and each row's verdict.

`signoff sim` exits 1 whenever a row misses, pending or not, so `make loop` ends in make's "Error 1" after a complete run while the spur row misses. That is the row's verdict, not a broken build: read the figures above it, and signoff/pending for the rows that are known to miss. A bench that fails to run prints its own error and leaves no figures.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, loiva_top joining them |
| layout/ | the script that draws the oscillator core and bank from the kit's PCells, the finger merge of their extraction, and the picture script |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog logic, one module a file: loiva_control (top), the APB register block, the control logic and the d_cosim wrappers |
| firmware/ | the C bring-up routine and its bus access for the d_cosim library |
| flow/ | the script, configuration and SDC that run the logic through the kit's stock OpenROAD flow |
| crossings/ | configurations, runner and report of the block benches at the crossings |
| model/ | Verilog-A Adler oscillator of the behavioural loop |
| loiva/ | Python measurements, the deck writing of the benches and the noise budget |
| signoff/ | sign-off configurations (loiva.toml for the whole design, core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | datasheet, register map, flow guide, crossings, design review table, CPU record, design notes and the generated plots |
