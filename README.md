# Loiva

Loiva is a 6.0 GHz injection-locked LC clock multiplier for the transmit clock of a 12 Gb/s half-rate serial-link transmitter, on IHP SG13G2 1.2 V CMOS. A 250 MHz reference is turned into a narrow pulse at every rising edge, and the pulse shorts the tank of an NMOS cross-coupled LC oscillator through an NMOS injector, so the oscillator locks to the 24th harmonic. At every fourth pulse a centre StrongARM sampler reads the sign of the tank voltage at the pulse centre, and a quadrature sampler reads it about 40 ps later. Their exclusive-OR is the sign of the oscillator's free-running detuning at either lock point, and a digital integrator steers the varactor DAC until that sign averages to zero. This holds the oscillator at the middle of its lock range, where the injection suppression corner is widest.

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

Every figure below names the run that made it and its source. Schematic means transistor-level SPICE with junction areas and estimated wire loads, and no layout. The loop figures come from the `loop` bench of `signoff run signoff/loiva.toml`, which finds the band and tuning code with short free-running runs at the corner, presets the tracking code 2 codes above the centre code, starts 60 degrees from a lock point, settles for 50 ns and reads 10 reference cycles, all at 200 time steps a 6 GHz cycle.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_typical (tt), lock_corners: phase against the pulses | ≤ 20 deg pp | 6.2 deg | 34.9 deg, slips | 7.8 deg | schematic, `loop` |
| spur at 250 MHz | ≤ −40 dBc | −32.2 dBc | not locked | −31.4 dBc | schematic, `loop`, not met |
| power in lock, tracking on | ≤ 30 mW at tt | 10.1 mW | 7.1 mW | 12.7 mW | schematic, `loop` |
| pulling beat, 3-4-5 case | 79.6 to 80.4 kHz | 80.00 kHz | | | synthetic, `pulling` |
| pulling comb step | 9.44 to 9.64 dB | 9.54 dB | | | synthetic, `pulling` |

lock_typical and power are met. lock_corners is not met at ss, where the oscillator slips, and the spur row is not met at tt or ff. The preset lands 4.3 to 4.9 MHz from the centre, since a DAC code is about three times the planned 0.73 MHz, which at ss is the edge of the lock range, and the pulse that the samplers read every fourth reference cycle sits about 5 degrees from the other three (doc/notes/loop-spur.md). In the same runs the tracking integrator moved one count down at tt, as it must for a preset above the centre, but came back to its start at ff, so the correction's sign is shown at tt only (doc/notes/loop-tracking-sign.md). Every other row of the specification is not built yet. The jitter and noise figures will be estimates from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. All open rows stand in signoff/pending with their reasons, and doc/datasheet.md gives the block figures.

## Running it

The project needs the machine's sign-off command `signoff`, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make loop` | builds the logic for d_cosim and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | what CI runs: installs the Python packages, builds everything from source, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending. It takes about 55 minutes on 8 cores, since each corner of the closed loop is a single-thread bench of about 50 minutes (doc/cpu_time.md) |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, loiva_top joining them |
| benches/ | ngspice decks and Python command benches |
| rtl/ | SystemVerilog logic, one module a file |
| loiva/ | Python measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | datasheet, design review table and design notes |
