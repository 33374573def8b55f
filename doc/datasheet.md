# Loiva datasheet

Loiva multiplies a 250 MHz reference by 24 to give a 6.0 GHz differential CMOS clock. You feed it the reference, a 20 µA bias current and a 1.2 V supply, and it locks an LC oscillator to the 24th harmonic by injecting a narrow pulse at every reference edge. The tracking loop keeps the oscillator in the middle of its lock range, so the injection corner stays at its widest over temperature.

Every figure here names the bench that made it and its source. A schematic figure comes from transistor-level SPICE with junction areas and estimated wire loads, and no layout. An extracted figure comes from the drawn oscillator core and bank (layout/loiva_core.py), extracted by the sign-off command, with the rest of the tank as schematics. A model figure comes from the behavioural loop (model/, loiva/model.py) fitted to short transistor decks at the same corner. Jitter and phase noise are estimates from simulated sensitivities (the ISF from charge kicks) and device noise (.noise at the cycle's bias points), and never come from a noisy simulation.

The figures come from a clean-clone run of `make test` on commit 7e494bb (38 minutes of wall time on 8 cores), which ran every bench at every corner and ended SIGNOFF OPEN on both configurations, with every failing row on the pending list.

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
| samp, quad | out (logic) | centre and quadrature sampler decisions |
| div62 | out (logic) | oscillator / 96 for band search |
| vdd, vss | supply | 1.2 V ± 5 % |

The logic (rtl/) runs on clk62. Its error sign is e = samp XOR quad, and e = 1 steps the tracking integrator down.

## Specification rows

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| band_low | ≤ 5.85 GHz | 5.649 | 5.505 | 5.798 | `osc` | schematic |
| band_high | ≥ 6.15 GHz | 6.498 | 6.382 | 6.562 | `osc` | schematic |
| band_overlap | ≥ 1 MHz | 94.5 | 99.3 | 83.5 | `osc` | schematic |
| band_cover (drawn core) | ≥ 0 MHz | +10.4 | −107.5, not met | +96.4 | `cover` | extracted |
| band_overlap (drawn core) | ≥ 1 MHz | 92.1 | 95.0 | 83.5 | `cover` | extracted |
| dac_span | ≥ 0 MHz | 9.94 | 6.32 | 8.55 | `osc` | schematic |
| divider | 0 errors | 0 | 0 | 0 | `osc` | schematic |
| lock_up | ≥ 4 MHz | 10.96 | 4.38 | 25.11 | `lock` | schematic |
| lock_down | ≥ 4 MHz | 10.34 | 7.11 | 13.12 | `lock` | schematic |
| sampler_offset | ≤ 30 mV | 25.7 (worst of 20) | | | `sampler` | schematic, mismatch at tt |
| sampler_trimmed | ≤ 3 mV | 1.75 (worst of 20) | | | `sampler` | schematic, mismatch at tt |
| dac_dnl | ≤ 0.5 LSB | 0.21 (worst of 20) | | | `vdac` | schematic, mismatch at tt |
| lock_typical, lock_corners | ≤ 20 deg pp | 2.41 | 4.27 | 3.03 | `loop` | schematic |
| spur | ≤ −40 dBc | −35.5, not met | −39.2, not met | −32.7, not met | `loop` | schematic |
| power | ≤ 30 mW at tt | 14.3 | 10.5 | 16.9 | `loop` | schematic |
| jitter, 10 kHz to 100 MHz | ≤ 1.5 ps (stretch 1.0) | 0.159 | 0.177 | 0.155 | `budget` | estimate on the schematic |
| drift_centre | ≤ 0.3 | 0.031 | 0.031 | 0.015 | `model` | model |
| drift_slips | 0 | 0 | 0 | 0 | `model` | model |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.2 | 0.2 | `model` | model |
| model_agreement | ≤ 20 % | 4.4 | no figure, not met | 25.2, not met | `step` | model and schematic |
| pulling_beat | 79.6 to 80.4 kHz | 80.00 | | | `pulling` | synthetic |
| pulling_comb | 9.44 to 9.64 dB | 9.54 | | | `pulling` | synthetic |
| logic_bench | 0 failures | 0 | | | `logic` | RTL and model |
| logic_reset | 0 unknown outputs | 0 | | | `logic` | RTL in Icarus |
| bringup, flow_violations, slack_slow, slack_fast | | not built | | | | |

The matching rows are judged over 20 fixed-seed mismatch samples at the typical corner only, as the limits define them. The band rows of the whole design are judged on the schematic, and the drawn core's coverage on the extracted cells: the drawn tank runs its top band 338 MHz below the schematic at tt, and the coverage at ss misses on the drawn core (see Layout). At ss the step bench's relock does not shrink at every pulse, so it gives no time constant, in the clean-clone run and after the fix alike.

The closed loop on transistors is split as the specification allows. The `loop` bench fits the model at the corner's temperature: the tank table from a cut of loiva_top with its own band-bit drivers, the per-pulse map, and both front ends' hold instants measured in the same pulsed runs. It settles the model from codes 2 LSB off centre with a 60 degree phase error and ends with the in-lock trim search on the model's centre sampler. It measures the whole deck's free-running frequency at the start code, with the front ends toggling and the injector off, after the restart transient (table_offset), and moves the code by that offset. The whole transistor deck then starts in lock at the model's lock point, with that trim, and with the integrator half an LSB above the settled code, so the sigma-delta dithers between the code and the one above. It reads 12 reference cycles at 100 time steps a 6 GHz cycle after an entry of two pulses. A run whose oscillator count is not 288 has slipped and gives no phase or spur figure. Every corner counted 288 cycles, and every decision stepped the code down. The `step` bench starts the same way with the reference advanced 30 degrees from its first pulse and compares the relock's time constant on transistors and on the model over the same pulses.

## Rows of the project's own

These rows come from the design review and gate like the specification's.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| code_step | ≤ 1.0 MHz | 0.76 | 0.90 | 0.61 | `osc` | schematic |
| tspc_step | within ±2 MHz | +0.02 | +0.01 | −0.01 | `osc` | schematic |
| bit_driver | within ±1 MHz | −0.001 | −0.000 | −0.000 | `osc` | schematic |
| frontend_sideband | ≤ −50 dBc | −54.5 | −51.4 | −57.7 | `osc` | schematic |
| frontend_shift | within ±0.2 MHz | +0.81, not met | +1.13, not met | +0.73, not met | `osc` | schematic |
| quad_delay | 25 to 58 ps | 41.2 to 45.3 | 50.0 to 54.7 | 36.5 to 43.1 | `lock` | schematic |
| hold_drift | ≤ 1 ps | 3.27, not met | 0.24 | 4.27, not met | `lock` | schematic |
| hold_skew | ≤ 90 mV | 126.8 at −40 °C, not met | 130.5 at −40 °C, not met | 43.7 | `lock` | schematic |
| detector_wrong | 0 | 1, not met | 0 | 1, not met | `lock` | schematic |
| sampler_rc | ≤ 1 ps | 4.4, not met | 6.5, not met | 3.5, not met | `sampler_timing` | schematic |
| sampler_decision | ≤ 900 ps | 592 | 838 | 419 | `sampler_timing` | schematic |
| sampler_trim_down, sampler_trim_up | ≥ 100 mV | ±150 | ±129 | ±153 | `sampler_timing` | schematic |
| sampler_trim_step | ≤ 2.5 mV | 2.36 | 2.03 | 2.41 | `sampler_timing` | schematic |
| buf_swing | ≥ 90 % | 100 | 91.4 | 100 | `buf` | schematic |
| buf_duty_low, buf_duty_high | 47 to 53 % | 48.7 | 47.9 to 49.5 | 49.4 | `buf` | schematic |
| held_error | ≤ 10 mV | 9.1 | 21.5, not met | 35.9, not met | `loop` | schematic and model |
| subharmonic | ≤ −40 dBc | −56.1 | −49.1 | −54.5 | `loop` | schematic |
| decision_sign | 0 decisions up | 0 of 3 | 0 of 3 | 0 of 3 | `loop` | schematic |
| table_offset | within ±2 MHz | +1.07 | +2.58, not met | +0.96 | `loop` | schematic and model |

The lock bench also prints, with no row yet, the push at the middle of the lock range (0.008, −0.034 and 0.151 rad at tt, ss and ff) and the detector's zero at the temperature ends in units of the half lock range (at most 0.166, 0.134 and 0.142). Every unmet row stands in signoff/pending with its cause, and the design notes in doc/notes/ record the attempts.

## Noise

The `budget` bench takes the impulse sensitivity function from 32 charge kicks in one transient of the oscillating tank deck (differential Γrms 0.85 at tt), the device noise from .noise at twelve bias points of the cycle, and the suppression corner fc from the per-pulse map fitted at the corner (17.2, 10.5 and 17.0 MHz at tt, ss and ff). The oscillator's own noise is high-passed at fc, and the reference floor of −150 dBc/Hz, raised by 20 log 24, and the pulse generator's timing noise are followed below it. The figures are estimates on the schematic.

| Source, fs rms from 10 kHz to 100 MHz | tt | ss | ff |
|---|---|---|---|
| reference floor × 24, followed below fc | 140 | 112 | 139 |
| tank and pair, high-passed | 57 | 102 | 44 |
| vdac and vtune, high-passed | 46 | 89 | 38 |
| tail and bias, high-passed | 17 | 21 | 37 |
| pulse generator and injector driver, followed | 11 | 16 | 7 |
| total | 159 | 177 | 155 |

The tracking dither is deterministic and is not in these figures, and the pulse generator's flicker noise is left out. doc/phase_noise.png shows the phase noise by source at tt, made by benches/budget_plot.py.

## Layout

layout/loiva_core.py draws loiva_osc and loiva_bank from the kit's PCells and places the kit's inverter, and `make layout` builds build/layout/loiva_core.gds. The cross-coupled pair is a common-centroid row, the tank nodes are mirrored, and both MIMs of each bank pair get equal wiring. The signoff/core.toml configuration passes the kit's DRC with no error and LVS with a match on both cells, and extracts them for its cover bench, which runs the extracted core with the coil's pi model, the varactor at both DAC ends and the tank's real loads as schematics.

| Figure | loiva_osc | loiva_bank |
|---|---|---|
| area | 6,938 µm² | 13,758 µm² |
| extracted wiring capacitance | 549 fF | 242 fF |
| tank nodes to vss, each | 26.6 and 26.2 fF | 17.7 and 18.1 fF |

The drawn tank runs 338 MHz lower than the schematic at the top band at tt, 180 MHz of it from the oscillator cell and 158 MHz from the bank. The coverage then misses at ss (−107.5 MHz), and smaller fixed MIMs that meet it at every corner push the schematic's lowest band above 5.85 GHz at ff (doc/notes/layout-band-cover.md). The extracted cells are not yet in the whole design's benches. doc/layout.png, made by layout/plot.py, shows both cells.

## Blocks

| Block | Design | Figures | Bench |
|---|---|---|---|
| coil, osc, bank | 1.0 nH pi model with Q 10, NMOS cross-coupled pair with a 2.0 mA PMOS tail, 4-bit MIM bank at 0.65 of the first cut's step, each switch gate behind its own 100 kΩ rhigh and MIM | 16 bands from 5.65 to 6.50 GHz at tt, 45 to 49 MHz a band step near 6.0 GHz | `osc` |
| var, vdac | inversion-mode varactors of 21 µm sections on a tap at one third of vtune, whose lower leg is mostly rsil, 8-bit current-steering DAC with a pole near 1 MHz | largest code step 0.76 MHz at tt, smaller placement side 30.9 MHz against a half step of 21.0 MHz in the worst band at tt | `osc`, `vdac` |
| pulsegen, inj | delay line and NOR driver, pulse node held from refn between pulses, 130 µm NMOS injector with complementary dummy channels | lock range +10.96 / −10.34 MHz at tt, +4.38 / −7.11 MHz at ss | `lock`, `pulsegen_timing.sp` |
| sampler | track-and-hold front end, AC-coupled onto a 0.29 V bias, with a dummy switch for a constant tank load, StrongARM with PMOS input and an SR latch, 7-bit trim | hold 5.7 ps before the phase-response zero at tt (model fit), 13 fF a side on the tank | `sampler`, `sampler_timing`, `lock` |
| div2, div12, div4 | CML divide-by-two, TSPC divide-by-12 and divide-by-4 | 96 oscillator periods a div62 period at both frequency ends at every corner | `osc` |
| buf | tailed NMOS input pair, two self-biased gain stages, AC-coupled inverter chain | full swing and 47.9 to 49.5 % duty at ss into 100 fF a side, 8.3 mW at tt | `buf` |
| logic | sequencer (BIAS, TRIM, BAND, INJECT, CENTRE, TRACK, FAIL), lock detector, sticky loss of lock, integrator and sigma-delta, and a preset wrapper for d_cosim that can start half a code up | 10 model cases passed | `logic` |

## Power

| Block | tt, mW | Source |
|---|---|---|
| output buffer into 2 × 100 fF | 8.3 | `buf`, schematic |
| pulse generator and injector driver | 1.6 | `pulsegen_timing.sp`, schematic |
| whole design in lock, tracking on | 14.3 | `loop`, schematic |

The buffer draws 3.3 mW more than the plan allowed, because full swing at ss into 100 fF needs a 16 µm output stage and a tailed input pair. The logic's own power waits on its flow.

## Open items

- The spur misses at every corner. The push at the middle of the lock range is 0.151 rad at ff, and the loop reads −35.5 dBc at tt although the lock bench's push there is 0.008 rad. The injection-strength trim that the spur budget needs is not built.
- The centre front end holds 4 to 8 ps before the phase-response zero at tt and ss, and the zero moves with the push over temperature, so hold_drift, hold_skew and detector_wrong miss. The hold's time trim is not built.
- The drawn core's coverage misses at ss, and its extracted cells are not yet in the whole design's benches.
- The model's step agrees at tt and not at ff, and at ss the step bench gives no time constant.
- The front ends' coupling nodes move with the tank amplitude, so frontend_shift misses.
