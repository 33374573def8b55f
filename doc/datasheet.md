# Loiva datasheet

Loiva multiplies a 250 MHz reference by 24 to give a 6.0 GHz differential CMOS clock. You feed it the reference, a 20 µA bias current and a 1.2 V supply, and it locks an LC oscillator to the 24th harmonic by injecting a narrow pulse at every reference edge. The tracking loop keeps the oscillator in the middle of its lock range. The pulse generator can also skip the pulse before a sampling pulse (its gate input), which a pulse-gated detector of the free-running detuning uses; the logic does not drive that input yet, so it is held low.

Every figure here names the bench that made it and its source. Extracted core means the drawn oscillator core and bank (layout/loiva_core.py), extracted by Magic through the sign-off command with each multi-finger transistor joined into one device (layout/merge_fingers.py), with the coil, varactor, DAC and the tank's loads as schematics; every bench whose deck holds the oscillator core (osc, lock, model, loop, step, budget, buf and the drawn core's cover bench) simulates it. Schematic means transistor-level SPICE with junction areas and estimated wire loads for the wiring that is not drawn. A model figure comes from the behavioural loop (model/, loiva/model.py) fitted to short transistor decks of the extracted core at the same corner. Jitter and phase noise are estimates from simulated sensitivities (the ISF from charge kicks) and device noise (.noise at the cycle's bias points), and never come from a noisy simulation. The sign-off command's tables say "on the schematic" for every row whose deck holds any schematic cell.

The figures come from a clean-clone run of `make test` on commit ada1a48, which ran every bench at every corner and ended SIGNOFF PASS on the drawn core's configuration and SIGNOFF OPEN on the whole design's, with every failing row on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 250 MHz CMOS reference |
| iref | in | 20 µA bias current |
| rstn | in | asynchronous reset of the reference divider, active low |
| ckp, ckn | out | 6.0 GHz differential CMOS clock, 100 fF a side |
| clk62 | out | 62.5 MHz (ref / 4), the logic's clock |
| band[3:0] | in (logic) | capacitor bank code, 0 is the highest band |
| dac[7:0] | in (logic) | tuning DAC code, a higher code raises the frequency |
| trim[6:0] | in (logic) | centre sampler offset trim, two's complement |
| bias_en, osc_en, inj_en, samp_en, tspc_en | in (logic) | block enables |
| gate | in (logic) | while high, the pulse one reference period before a sampling pulse is not fired; the front ends' clocks and clk62 run on. Held low, since the logic does not drive it yet |
| samp, quad | out (logic) | centre and quadrature sampler decisions |
| div62 | out (logic) | oscillator / 96 for band search |
| vdd, vss | supply | 1.2 V ± 5 % |

The logic (rtl/, top rtl/loiva_control.sv) runs on clk62. Its error sign is e = samp XOR quad, and e = 1 steps the tracking integrator down. It is controlled through an APB3 register port on pclk = clk62 and presetn = rstn:

| Port | Direction | Description |
|---|---|---|
| psel, penable, pwrite | in | APB3 transfer control; no wait states, so pready is always high |
| paddr[5:0] | in | byte address of a 16-bit register, even |
| pwdata[15:0], prdata[15:0] | in, out | write and read data; prdata is zero outside the access phase of a read |
| pready, pslverr | out | ready, and an error on an address outside the map |
| lock, lol | out | lock, and the sticky loss-of-lock flag, also on pins |

doc/registers.md gives every register, its fields, reset values and access. firmware/bringup.c is a C bring-up routine for a bus master: it starts the sequencer, polls STATUS for lock, reads back the band, the integrator and the trim, and reports a failure with its cause when band search cannot succeed. The `bringup` bench runs it as the APB master inside the logic's d_cosim library against the behavioural model.

## Specification rows

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| band_low | ≤ 5.85 GHz | 5.598 | 5.444 | 5.765 | `osc` | extracted core |
| band_high | ≥ 6.15 GHz | 6.372 | 6.239 | 6.470 | `osc` | extracted core |
| band_overlap | ≥ 1 MHz | 92.9 | 96.8 | 83.4 | `osc` | extracted core |
| band_cover (drawn core) | ≥ 0 MHz | 222.4 | 85.3 | 84.7 | `cover` | extracted core |
| band_overlap (drawn core) | ≥ 1 MHz | 92.9 | 96.8 | 83.0 | `cover` | extracted core |
| dac_span | ≥ 0 MHz | 2.65 | 1.21 | 1.08 | `osc` | extracted core |
| divider | 0 errors | 0 | 0 | 0 | `osc` | extracted core |
| lock_up, one pulse in 16 skipped | ≥ 4 MHz | 10.90 | 4.71 | 20.26 | `lock` | extracted core |
| lock_down, one pulse in 16 skipped | ≥ 4 MHz | 8.43 | 6.18 | 10.66 | `lock` | extracted core |
| sampler_offset | ≤ 30 mV | 25.7 (worst of 20) | | | `sampler` | schematic, mismatch at tt |
| sampler_trimmed | ≤ 3 mV | 1.75 (worst of 20) | | | `sampler` | schematic, mismatch at tt |
| dac_dnl | ≤ 0.5 LSB | 0.21 (worst of 20) | | | `vdac` | schematic, mismatch at tt |
| lock_typical, lock_corners | ≤ 20 deg pp | 2.24 | 2.60 | 2.04 | `loop` | extracted core |
| spur, on ckp − ckn | ≤ −40 dBc (stretch −45) | −39.1, not met | −12.4, not met | −30.9, not met | `loop` | extracted core |
| power | ≤ 30 mW at tt | 14.3 | 10.6 | 16.9 | `loop` | extracted core |
| jitter, 10 kHz to 100 MHz | ≤ 1.5 ps (stretch 1.0) | 0.160 | 0.169 | 0.152 | `budget` | estimate on the extracted core |
| drift_centre | ≤ 0.3 | no figure, not met: with +30 mV of offset the sequencer fails on the trim's end code (0.265 with −30 mV) | no figure, not met: with −30 mV the sequencer fails on the trim's end code (0.700 with +30 mV) | 0.056 | `model` | model |
| drift_failures | 0 | 2, not met | 1, not met | 0 | `model` | model |
| drift_slips | 0 | no figure, not met | no figure, not met | 0 | `model` | model |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.2 | 0.2 | `model` | model |
| model_agreement | ≤ 20 % | 16.9 | no figure, not met | 41.2, not met | `step` | model and extracted core |
| pulling_beat | 79.6 to 80.4 kHz | 80.00 | | | `pulling` | synthetic |
| pulling_comb | 9.44 to 9.64 dB | 9.54 | | | `pulling` | synthetic |
| logic_bench | 0 failures | 0 | | | `logic` | RTL and model |
| logic_reset | 0 unknown outputs | 0 | | | `logic` | RTL in Icarus |
| bringup | 0 failures | 0 (2 cases) | | | `bringup` | C routine, RTL and model |
| flow_violations | 0 | 0 | | | `flow` | routed logic |
| slack_slow, slack_fast | ≥ 0 ns | 0.360, 0.161 | | | `flow` | routed logic, slow and fast Liberty with a 5 % derate |

The matching rows are judged over 20 fixed-seed mismatch samples at the typical corner only, as the limits define them. At ss the step bench's relock does not shrink at every pulse, so it gives no time constant.

The closed loop on transistors is split as the specification allows. The `loop` bench fits the model at the corner's temperature: the tank table from a cut of loiva_top with its own band-bit drivers, the per-pulse map, and both front ends' hold instants measured in the same pulsed runs. It settles the model from codes 2 LSB off centre with a 60 degree phase error and ends with the in-lock trim search on the model's centre sampler. It measures the whole deck's free-running frequency at the start code, with the front ends toggling and the injector off, after the restart transient (table_offset), and moves the code by that offset. The whole transistor deck then starts in lock at the model's lock point, with that trim, and with the integrator half an LSB above the settled code, so the sigma-delta dithers between the code and the one above. It reads 12 reference cycles at 100 time steps a 6 GHz cycle after an entry of two pulses. A run whose oscillator count is not 288 has slipped and gives no phase or spur figure. Every corner counted 288 cycles, and every decision stepped the code down. The spur is the 250 MHz sideband of ckp − ckn, the buffer's output into 100 fF a side. Beside it the bench prints the tank's spectrum sideband (−34.8, −36.5 and −30.3 dBc at tt, ss and ff), the tank's phase-only sideband from its zero crossings, and the read's free-running detuning from the tank phase's slope between pulses (+2.96, +2.26 and +7.01 MHz), which is where the model's start at the middle of its lock range puts the read. The `step` bench starts the same way with the reference advanced 30 degrees from its first pulse and compares the relock's time constant on transistors and on the model over the same pulses.

## Rows of the project's own

These rows come from the design review and gate like the specification's.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| code_step | ≤ 1.0 MHz | 0.75 | 0.87 | 0.61 | `osc` | extracted core |
| tspc_step | within ±2 MHz | +0.02 | +0.02 | −0.01 | `osc` | extracted core |
| divider_hot, near 6.0 GHz at 125 °C and 1.14, 1.20 and 1.26 V | 0 errors | 0 (band 6) | 0 (band 3) | 0 (band 9) | `osc` | extracted core |
| bit_driver | within ±1 MHz | −0.000 | −0.000 | −0.000 | `osc` | extracted core |
| frontend_sideband | ≤ −50 dBc | −55.0 | −50.7 | −57.6 | `osc` | extracted core |
| frontend_shift | within ±0.2 MHz | +0.75, not met | +1.10, not met | +0.68, not met | `osc` | extracted core |
| quad_delay | 25 to 58 ps | 41.6 to 45.4 | 50.2 to 54.5 | 36.0 to 43.0 | `lock` | extracted core |
| hold_drift | ≤ 1 ps | 4.73, not met | 0.36 | 6.18, not met | `lock` | extracted core |
| hold_skew | ≤ 90 mV | 141.8 at −40 °C, not met | 130.9 at −40 °C, not met | 53.9 | `lock` | extracted core |
| detector_wrong | 0 | 1, not met | 0 | 1, not met | `lock` | extracted core |
| gate_zero | within ±0.3 MHz | −0.244 | −0.217 | −0.092 | `lock` | extracted core |
| am | within ±2 % | +7.28, not met | +8.68, not met | +4.32, not met | `lock` | extracted core |
| dither (tracking, deterministic) | ≤ 0.3 ps pp | no figure, not met | no figure, not met | 0.203 | `model` | model |
| held_locked | ≤ 5 mV at tt | no figure, not met: the −40 °C and 27 °C runs do not settle; 9.9 mV at 125 °C | | | `locked` | model and extracted core |
| sampler_rc | ≤ 1 ps | 4.4, not met | 6.5, not met | 3.5, not met | `sampler_timing` | schematic |
| sampler_decision | ≤ 900 ps | 592 | 838 | 419 | `sampler_timing` | schematic |
| sampler_trim_down, sampler_trim_up | ≥ 100 mV | ±150 | ±129 | ±153 | `sampler_timing` | schematic |
| sampler_trim_step | ≤ 2.5 mV | 2.36 | 2.03 | 2.41 | `sampler_timing` | schematic |
| buf_swing | ≥ 90 % | 100 | 92.4 | 100 | `buf` | extracted core |
| buf_duty_low, buf_duty_high | 47 to 53 % | 48.7 | 47.7 to 49.0 | 49.4 | `buf` | extracted core |
| held_error | ≤ 10 mV | 28.4, not met | 45.5, not met | 47.0, not met | `loop` | extracted core and model |
| subharmonic | ≤ −40 dBc | −55.1 | −54.8 | −58.3 | `loop` | extracted core |
| decision_sign | 0 decisions up | 0 of 3 | 0 of 3 | 0 of 3 | `loop` | extracted core |
| table_offset | within ±2 MHz | +5.12, not met | +2.61, not met | +5.20, not met | `loop` | extracted core and model |
| read_detuning | within ±0.5 MHz | +2.96, not met | +2.26, not met | +7.01, not met | `loop` | extracted core |
| tank_pm_spur | ≤ −45 dBc | −38.4, not met | −41.2, not met | −31.1, not met | `loop` | extracted core |

The lock bench also prints, with no row yet, the push at the middle of the lock range (0.035, −0.020 and 0.161 rad at tt, ss and ff), the detector's zero at the temperature ends in units of the half lock range (at most 0.267, 0.137 and 0.303), the lock range without gating (+11.87 / −9.09, +5.04 / −6.63 and +24.88 / −12.04 MHz) and the gated step's slope (8.7, 6.7 and 8.1 mV a MHz, tank-referred, at the corner's temperature). gate_zero is the detuning at which the centre front end's held voltage in a frame after a skipped pulse equals that of a frame after a fired one, from paired runs at ±1.5 MHz at the corner and both temperature ends (doc/notes/lock-gated-detector.md). am is the tank envelope's change across a pulse in lock. The tracking dither is the model's worst peak-to-peak phase wander over 100 µs in TRACK along every drift ramp, each window's straight-line drift taken off, sampled every 100 ns; it is deterministic and is kept apart from the random jitter estimate. The drift ramps (drift_centre, drift_slips) start from a cold start at one temperature end and run 165 °C in 10 ms, each with +30 mV and with −30 mV of untrimmed comparator offset. Each ramp starts with the code placed as far toward the drift as band search allows, and at tt the rising ramp also starts where band search places the code with no tank shift. drift_failures counts the ramps whose sequencer never reaches TRACK, such as a cold start whose in-lock trim ends on its end code. The samplers hold as each front end was measured in per-pulse runs at −40 °C, the corner and 125 °C (first and third harmonics of the held voltage against the tank phase, placed on the corner's map at each curve's own middle of the lock range), and each curve's value at the middle comes from a tank deck locked there, which holds up to 42 mV more than the per-pulse runs' fit (doc/notes/model-locked-held.md). The loss-of-lock steps run with either sign of the offset, and lol_us is the slowest flag of the steps whose cold start locked. The `locked` bench runs the whole top level on transistors at tt, locked at the middle of the range where band search places the code, at −40, 27 and 125 °C, against the model's held values there (row held_locked). Every unmet row stands in signoff/pending with its cause, and the design notes in doc/notes/ record the attempts.

The drawn core moved three rows of the loop against the schematic tank of commit 7e494bb: held_error went from 9.1 to 32.3 mV and table_offset from +1.07 to +5.17 MHz at tt, and the push from 0.008 to 0.036 rad; their causes are not yet found. The pulse generator's gate (commit 1d9c974) narrowed the pulse by 0.25 ps and moved both holds 0.13 ps later at tt, since the stop stage's enables now hang on their own 8 µm inverter, which moved the loop's figures a little against the run of 48448c3.

## Crossings

doc/crossings.md records the block benches (osc, lock, sampler_timing, buf and the drawn core's cover bench) run once at the four crossings of the specification's ranges that the locked corners leave out: ss at −40 °C and 1.14 V, ff at 125 °C and 1.14 V, and ss and ff transistors with the other extreme of the passives (`make crossings`, outside CI, on commit f91a27b). The drawn core's coverage holds at every crossing. The band-search divider counts 96 oscillator periods a div62 period at ff, 125 °C, 1.14 V and with ss transistors and bcs passives at 125 °C, in band 15 at code 0, band 0 at code 255 and the band nearest 6.0 GHz at code 128 at 1.14, 1.20 and 1.26 V (divider and divider_hot 0 at both). What does not hold at the crossings, with the figures in doc/crossings.md and its notes:

- the osc bench stops at ss, −40 °C at its first TSPC operating point (no DC solution), so the oscillator rows are not measured there;
- dac_span is −16.3 MHz with ss transistors and bcs passives;
- the buf bench picks its bank code by process alone and cannot serve ss transistors with bcs passives;
- am and hold_skew miss at every crossing, hold_drift misses with ff transistors and wcs passives (4.25 ps), and sampler_rc and frontend_shift miss as at the corners.

None of these is mended yet.

## Noise

The `budget` bench takes the impulse sensitivity function from 32 charge kicks in one transient of the oscillating tank deck on the extracted core (differential Γrms 0.85 at tt), the device noise from .noise at twelve bias points of the cycle, and the suppression corner fc from the per-pulse map fitted at the corner (17.7, 15.5 and 15.9 MHz at tt, ss and ff). The oscillator core's noise sources are grouped by their terminals (a device on a tank node is the pair, any other the tail), so the extracted devices place as the schematic's do. The oscillator's own noise is high-passed at fc, and the reference floor of −150 dBc/Hz, raised by 20 log 24, and the pulse generator's timing noise are followed below it. The figures are estimates on the extracted core.

| Source, fs rms from 10 kHz to 100 MHz | tt | ss | ff |
|---|---|---|---|
| reference floor × 24, followed below fc | 142 | 133 | 135 |
| tank and pair, high-passed | 56 | 80 | 45 |
| vdac and vtune, high-passed | 45 | 60 | 41 |
| tail and bias, high-passed | 19 | 17 | 35 |
| pulse generator and injector driver, followed | 12 | 19 | 7 |
| total | 160 | 169 | 152 |

The tracking dither (0.203 ps peak to peak on the model at ff, no figure at tt and ss) is not in these figures, and the pulse generator's flicker noise is left out. doc/phase_noise.png shows the phase noise by source at ss, the corner with the most jitter, made by benches/budget_plot.py from that run's results.

## Layout

layout/loiva_core.py draws loiva_osc and loiva_bank from the kit's PCells and places the kit's inverter, and `make layout` builds build/layout/loiva_core.gds. The cross-coupled pair is a common-centroid row, the tank nodes are mirrored, and both MIMs of each bank pair get equal wiring. `make extract` has the sign-off command extract both cells with Magic and joins each multi-finger transistor into one device (layout/merge_fingers.py), since the kit's model divides its per-device terms by the finger count and Magic writes every finger as a device (doc/notes/layout-finger-merge.md). Both configurations simulate that netlist. The drawn core's configuration (signoff/core.toml) passes the kit's DRC with no error, LVS with a match on both cells, and its check of the project's extraction, and its cover bench runs the extracted core with the coil's pi model, the varactor at both DAC ends and the tank's real loads as schematics.

| Figure | loiva_osc | loiva_bank |
|---|---|---|
| area | 6,938 µm² | 13,800 µm² |
| extracted wiring capacitance | 549 fF | 242 fF |

The bank was placed on the extracted core: the fixed MIMs grew from 9.0 to 9.4 µm and bit 0's MIMs from 3.95 to 4.05 µm, since the drawn bank's bit 0 stepped about 5 % small. Shift from schematic to extracted core, same circuits (cover bench, build/run_scover_* and build/run_b0cover_*):

| Corner | Lowest band, code 0: schematic, extracted | Highest band, code 255: schematic, extracted | band_cover: schematic, extracted |
|---|---|---|---|
| tt, 27 °C | 5559.0, 5598.3 MHz (+39.3) | 6363.0, 6372.4 MHz (+9.4) | 213.0, 222.4 MHz |
| ss, 125 °C | 5417.9, 5443.5 MHz (+25.6) | 6244.8, 6235.3 MHz (−9.5) | 94.8, 85.3 MHz |
| ff, −40 °C | 5707.5, 5765.3 MHz (+57.8) | 6444.1, 6469.5 MHz (+25.4) | 142.5, 84.7 MHz |

The estimated wire loads in loiva_top stand only for wiring outside the drawn core: the tank bus to the coil, varactor and five loads, the centre-tap feed, and every line to and from the logic. dac_span is met with 1.1 to 2.7 MHz to spare on the extracted core (6.3 to 9.9 MHz on the schematic tank with the 9.0 µm MIMs), because the varactor moves the tank about 70 MHz below code 128 and 95 MHz above it. doc/layout.png, made by layout/plot.py, shows both cells.

## Logic flow

flow/run_flow.sh runs loiva_control (the register block and the logic) through the kit's stock OpenROAD flow for ihp-sg13g2, synthesis to routing, under build/flow (`make flow`, doc/flow.md). The flow's make lvs fails as installed and is not run. The `flow` bench reads the routed result and times it with OpenSTA at the kit's slow and fast Liberty, one corner at a time, with a 5 % derate:

| Figure | Value |
|---|---|
| DRC, antenna and unrouted violations | 0, 0, 0 |
| worst slack, slow (setup 0.705, hold 0.360) | 0.360 ns |
| worst slack, fast (setup 2.590, hold 0.161) | 0.161 ns |
| cells, area | 5,053 cells (618 registers), 83,014 µm² |
| power at typical | 4.96 mW |
| CPU | 375 s on 2 threads, 230 s of wall time |

clk and div62 are asynchronous clock groups, so the Gray-coded count that crosses between them has no skew bound in the timing.

## Blocks

| Block | Design | Figures | Bench |
|---|---|---|---|
| coil, osc, bank | 1.0 nH pi model with Q 10, NMOS cross-coupled pair with a 2.0 mA PMOS tail, 4-bit MIM bank at 0.65 of the first cut's step with two 9.4 µm fixed MIMs placed on the extracted core, each switch gate behind its own 100 kΩ rhigh and MIM | 16 bands from 5.60 to 6.37 GHz at tt on the extracted core, 39 to 46 MHz a band step near 6.0 GHz | `osc`, `cover` |
| var, vdac | inversion-mode varactors of 21 µm sections on a tap at one third of vtune, whose lower leg is mostly rsil, 8-bit current-steering DAC with a pole near 1 MHz | largest code step 0.75 MHz at tt, smaller placement side 25.8 MHz against a half step of 23.1 MHz in the worst band at tt | `osc`, `vdac` |
| pulsegen, inj | delay line and NOR driver, pulse node held from refn between pulses, a gate that skips the pulse before a sampling pulse (kit NAND gates on the divide-by-four counter's state and an 8 µm inverter onto the stop stage's enables), 130 µm NMOS injector with complementary dummy channels | lock range with one pulse in 16 skipped +10.90 / −8.43 MHz at tt, +4.71 / −6.18 MHz at ss, +20.26 / −10.66 MHz at ff; the envelope rises 4 to 9 % at each pulse | `lock`, `pulsegen_timing.sp` |
| sampler | track-and-hold front end, AC-coupled onto a 0.29 V bias, with a dummy switch for a constant tank load, StrongARM with PMOS input and an SR latch, 7-bit trim | hold 6.2 ps before the phase-response zero at tt (the loop's model fit), 13 fF a side on the tank | `sampler`, `sampler_timing`, `lock` |
| div2, div12, div4 | CML divide-by-two whose hold pairs are twice its track pairs, so that its latches free-run at 2.7 to 3.3 GHz at every corner, TSPC divide-by-12 and divide-by-4 | 96 oscillator periods a div62 period at both frequency ends at every corner, and near 6.0 GHz at 125 °C at 1.14, 1.20 and 1.26 V | `osc` |
| buf | tailed NMOS input pair, two self-biased gain stages, AC-coupled inverter chain | full swing and 47.7 to 49.0 % duty at ss into 100 fF a side, 8.3 mW at tt | `buf` |
| logic | APB3 register block (rtl/loiva_apb.sv) and control logic (rtl/loiva_logic.sv) under rtl/loiva_control.sv: sequencer (BIAS, TRIM, BAND, INJECT, CENTRE, TRACK, FAIL), lock detector, sticky loss of lock, integrator and sigma-delta; d_cosim wrappers for the preset start, the sequence and the bring-up bus | 10 logic-bench model cases and 2 bring-up cases passed; 5,053 cells routed | `logic`, `bringup`, `flow` |

## Power

| Block | tt, mW | Source |
|---|---|---|
| output buffer into 2 × 100 fF | 8.3 | `buf`, extracted core |
| pulse generator and injector driver | 1.6 | `pulsegen_timing.sp`, schematic |
| whole analog design in lock, tracking on | 14.3 | `loop`, extracted core |
| logic (loiva_control), routed, at the typical Liberty and OpenSTA's default activity | 4.96 | `flow`, routed logic |

The buffer draws 3.3 mW more than the plan allowed, because full swing at ss into 100 fF needs a 16 µm output stage and a tailed input pair. The logic draws about ten times the plan's 0.5 mW: about 95 % of it is clocked (registers 2.2 mW, clock tree 2.5 mW), and the platform leaves out the kit's clock-gate cell (doc/notes/flow-logic-power.md). The analog design and the logic together draw about 19.3 mW at tt, inside the 30 mW limit, which judges the analog blocks.

## Open items

- The spur misses at every corner on ckp − ckn (−39.1, −12.4 and −30.9 dBc). The loop holds the middle of the lock range, which lies 2.3 to 7.0 MHz from 24 × fref in these runs, so the sawtooth of that detuning sets the spur at tt and ff. At ss the buffer makes it: each pulse's common-mode step passes the untailed gain stages into the inverter chain, which does not limit at ss, and the fourth inverter's self-bias takes about 2 ns to recentre, so ckp and ckn switch apart (doc/notes/buf-pulse-sideband.md, six attempts, none kept).
- A pulse-gated detector holds zero detuning in place of the middle of the range. The pulse generator's gate and the lock bench's gated reading are in the design, and gate_zero is met at every corner. The logic, the model and the loop that use it were built and run (commits 7ddf6b8 to f4202fd, 0eb347b to 8c540df and 3f3084c to eb6abd9 on main) and kept aside by 2d170a8, since at ff the centre sampler's trim cannot reach the normal frames' held voltage at the lock point of zero detuning with the injection at full strength, and the tracking dither read 0.359 ps at tt (doc/notes/gated-detector-kept-aside.md). At zero detuning the loop read −65.9 dBc on ckp − ckn at tt.
- The injection strength is not trimmed. An injector in slices of 1, 1, 2 and 4 eighths with the sequencer's strength trim was built and run on every bench (commits 53225cb, 690f51a, 299e123 and d38038a on main, kept aside by 3f40c43; doc/notes/strength-trim-kept-aside.md), and decision_sign then missed at ss. Earlier cuts, four equal slices (acb2ad1, reverted by e35b698) and a thermometer trim (07460c2, reverted by ddb64cc), left lock_down 3.99 MHz at ff and a model that did not lock at two slices.
- The tank envelope rises 4 to 9 % at each pulse (row am), because the dummies' complement falls 13 to 24 ps after the pulse rises. A complement on time cut the rise to about 1 % but also the lock range at ss to +0.69 / −3.26 MHz, so it was taken out (e166f40, c6fb87e; doc/notes/inj-envelope-rise.md).
- At tt and ss a drift ramp's cold start never reaches TRACK, so drift_centre, drift_slips and dither have no figure there and the varactor fault cannot be judged. Each held curve's value at the middle of the lock range comes from a tank deck locked there. At tt the centre front end holds −94.4 mV at the corner and −107.1 mV at −40 °C where band search places the code, and at ss, −40 °C, in band 5 at code 192 it holds −207.8 mV. With the 30 mV untrimmed offset of one sign that passes the trim's ±128 mV, so the trim search ends on its end code and the sequencer fails; with the other sign the tt ramps read up to 0.265 and the ss rising ramp 0.700, where the ss ramps' dither reads 19.7 to 24.4 ps, whose cause is not found. Three changes of the centre hold's timing each met tt or ss but not both (doc/notes/drift-centre-hold-attempts.md).
- The centre front end holds 4 to 8 ps before the phase-response zero at tt and ss, and the zero moves over temperature (with the switch's strength, 5.3 ps at tt on the four-slice cut; doc/notes/lock-hold-drift-trimmed.md), so hold_drift, hold_skew and detector_wrong miss. The hold's time trim is not built.
- held_error and table_offset miss at every corner on the extracted core; at tt they were met on the schematic tank (9.1 mV, +1.07 MHz), and the cause is not found.
- The model's step agrees at tt (16.9 %) and not at ff (41.2 %), and at ss the model's own relock does not shrink at every pulse, so the step bench gives no time constant.
- The front ends' coupling nodes move with the tank amplitude, so frontend_shift misses, and the track switch's RC misses sampler_rc.
- The crossings leave the osc bench without a DC solution at ss, −40 °C, and dac_span short with ss transistors and bcs passives (doc/crossings.md).
