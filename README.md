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

Every figure below names the run that made it and its source. Schematic means transistor-level SPICE with junction areas and estimated wire loads, and no layout.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| lock_typical, phase against pulses | ≤ 20 deg pp | pending | `loop` at tt | schematic |
| spur at 250 MHz | ≤ −40 dBc | pending | `loop` at tt | schematic |
| power in lock | ≤ 30 mW | pending | `loop` at tt | schematic |
| lock_corners | ≤ 20 deg pp | pending | `loop` at ss and ff | schematic |
| pulling beat, 3-4-5 case | 79.6 to 80.4 kHz | 80.00 kHz | `pulling` | synthetic |
| pulling comb step | 9.44 to 9.64 dB | 9.54 dB | `pulling` | synthetic |

Rows not listed here are not met yet. They stand in signoff/pending with their reasons.

## Running it

The project needs the machine's sign-off command `signoff`, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine and run the work.

| Command | What it does |
|---|---|
| `make loop` | builds the logic for d_cosim and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | what CI runs: installs the Python packages, builds everything from source, runs pytest and `signoff run` on each configuration in signoff/, and prints signoff/pending |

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
