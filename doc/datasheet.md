# Loiva datasheet

Loiva multiplies a 250 MHz reference by 24 to give a 6.0 GHz differential CMOS clock. You feed it the reference, a 20 µA bias current and a 1.2 V supply, and it locks an LC oscillator to the 24th harmonic by injecting a narrow pulse at every reference edge. The tracking loop keeps the oscillator in the middle of its lock range, so the injection corner stays at its widest over temperature.

Every figure here names the bench that made it and its source. A schematic figure comes from transistor-level SPICE with junction areas and estimated wire loads, and no layout. A model figure comes from the behavioural loop (model/, loiva/model.py) fitted to short transistor decks at the same corner. No figure comes from an extracted layout yet. Random jitter and phase noise will be estimates from simulated sensitivities and device noise, and none is given yet.

The figures come from a clean-clone run of `make test` on this revision (3,471 s of wall time on 8 cores), which ran every bench at every corner.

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
| band_low | ≤ 5.85 GHz | 5.300 | 5.161 | 5.456 | `osc` | schematic |
| band_high | ≥ 6.15 GHz | 6.403 | 6.245 | 6.491 | `osc` | schematic |
| band_overlap | ≥ 1 MHz | 69.7 | 41.6 | 84.6 | `osc` | schematic |
| dac_span | ≥ 0 MHz | 39.4 | 14.3 | 34.2 | `osc` | schematic |
| divider | 0 errors | 0 | 2, not met | 0 | `osc` | schematic |
| lock_up | ≥ 4 MHz | 17.2 | 8.55 | 31.5 | `lock` | schematic |
| lock_down | ≥ 4 MHz | 4.75 | 3.51, not met | 8.6 | `lock` | schematic |
| sampler_offset | ≤ 30 mV | 25.7 (worst of 20) | | | `sampler` | schematic, mismatch |
| sampler_trimmed | ≤ 3 mV | 1.75 (worst of 20) | | | `sampler` | schematic, mismatch |
| dac_dnl | ≤ 0.5 LSB | 0.21 (worst of 20) | | | `vdac` | schematic, mismatch |
| lock_typical, lock_corners | ≤ 20 deg pp | 1.11 | 1.76 | 2.03 | `loop` | schematic |
| spur | ≤ −40 dBc | −33.0, not met | −36.7, not met | −23.8, not met | `loop` | schematic |
| power | ≤ 30 mW at tt | 14.3 | 10.6 | 17.0 | `loop` | schematic |
| jitter | ≤ 1.5 ps | not built | | | `budget` | estimate |
| drift_centre | ≤ 0.3 | 24.6, not met | 70.7, not met | 9.91, not met | `model` | model |
| drift_slips | 0 | 4, not met | 30969, not met | 2, not met | `model` | model |
| loss_of_lock | ≤ 2 µs | 0.2 | 0.3 | 0.2 | `model` | model |
| model_agreement | ≤ 20 % | 7.3 | 28.3, not met | 88.3, not met | `step` | model and schematic |
| pulling_beat | 79.6 to 80.4 kHz | 80.00 | | | `pulling` | synthetic |
| pulling_comb | 9.44 to 9.64 dB | 9.54 | | | `pulling` | synthetic |
| logic_bench | 0 failures | 0 of 10 cases | | | `logic` | RTL and model |
| logic_reset | 0 unknown outputs | 0 | | | `logic` | RTL in Icarus |
| bringup, flow_violations, slack_slow, slack_fast | | not built | | | | |

The closed loop on transistors is split as the specification allows. The `loop` bench fits the model at the corner, settles it from codes 2 LSB off centre with a 60 degree phase error, measures the whole deck's own free-running frequency at the start code, moves the code by the whole deck's offset from the model's table (−28.6 MHz at tt, −9.7 at ss, −33.7 at ff), and then starts the whole transistor deck in lock with the tracking code 1 LSB above the settled one. Its tank deck holds the nodes of the blocks it leaves out at the whole deck's operating point, so vtune starts at its true level. It reads 12 reference cycles at 100 time steps a 6 GHz cycle after an entry of two pulses. A run whose oscillator count is not 288 has slipped and gives no phase or spur figure. Every corner counted 288 cycles, and every decision stepped the code down. Most of the remaining offset is the load of the band bits' kit buffers, which the model's tank decks leave out (doc/notes/loop-deck-offset.md).

## Rows of the project's own

These rows come from the design review and gate like the specification's.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| code_step | ≤ 1.0 MHz | 0.80 | 0.79 | 0.74 | `osc` | schematic |
| tspc_step | within ±2 MHz | +0.07 | +0.09 | +0.05 | `osc` | schematic |
| frontend_sideband | ≤ −50 dBc | −58.8 | −51.9 | −51.4 | `osc` | schematic |
| frontend_shift | within ±0.2 MHz | −1.56, not met | +0.57, not met | −2.89, not met | `osc` | schematic |
| quad_delay | 25 to 58 ps | 43.2 to 46.9 | 54.9 to 58.1, not met | 38.1 to 45.2 | `lock` | schematic |
| hold_drift | ≤ 1 ps | 6.3, not met | 0.07 (end fit uncertain by ps) | 4.4, not met | `lock` | schematic |
| hold_skew | ≤ 90 mV | 180 at −40 °C, not met | 89 | 67 | `lock` | schematic |
| sampler_rc | ≤ 1 ps | 4.4, not met | 6.5, not met | 3.5, not met | `sampler_timing` | schematic |
| sampler_decision | ≤ 900 ps | 592 | 838 | 419 | `sampler_timing` | schematic |
| sampler_trim_down, sampler_trim_up | ≥ 100 mV | ±150 | ±129 | ±153 | `sampler_timing` | schematic |
| sampler_trim_step | ≤ 2.5 mV | 2.4 | 2.0 | 2.4 | `sampler_timing` | schematic |
| buf_swing | ≥ 90 % | 100 | 91.7 | 100 | `buf` | schematic |
| buf_duty_low, buf_duty_high | 47 to 53 % | 48.7 | 47.9 to 49.5 | 49.4 | `buf` | schematic |
| held_error | ≤ 10 mV | 58.0, not met | 21.1, not met | 167, not met | `loop` | schematic and model |
| subharmonic | ≤ −40 dBc | −61.0 | −56.4 | −60.3 | `loop` | schematic |
| decision_sign | 0 decisions up | 0 of 3 | 0 of 3 | 0 of 3 | `loop` | schematic |

Every unmet row stands in signoff/pending with its cause, and the design notes in doc/notes/ record the attempts.

## Blocks

| Block | Design | Figures | Bench |
|---|---|---|---|
| coil, osc, bank | 1.0 nH pi model with Q 10, NMOS cross-coupled pair with a 2.0 mA PMOS tail, 4-bit MIM bank | 16 bands from 5.30 to 6.40 GHz at tt, about 70 MHz a band step | `osc` |
| var, vdac | inversion-mode varactors on a tap at one third of vtune, 8-bit current-steering DAC with a pole near 1.2 MHz | span 135 to 158 MHz at 6.0 GHz, largest code step 0.80 MHz, drift from −40 to 125 °C up to 61 MHz | `osc`, `vdac` |
| pulsegen, inj | delay line and NOR driver, 38 ps pulse at tt, 130 µm NMOS injector with complementary dummy channels driven by the inverted pulse | lock range +17.2 / −4.75 MHz at tt, phase push +0.157 rad a pulse at the middle of the range | `lock`, `pulsegen_timing.sp` |
| sampler | track-and-hold front end, AC-coupled onto a 0.29 V bias, with a dummy switch for a constant tank load, StrongARM with PMOS input and an SR latch, 7-bit trim | hold instant 6.2 ps before the track clock's mid-swing at tt, 13 fF a side on the tank | `sampler`, `sampler_timing` |
| div2, div12, div4 | CML divide-by-two, TSPC divide-by-12 and divide-by-4 | 96 oscillator periods a div62 period except band 15 at ss | `osc` |
| buf | tailed NMOS input pair, two self-biased gain stages, AC-coupled inverter chain | full swing and 47.9 to 49.5 % duty at ss into 100 fF a side, 8.3 mW at tt | `buf` |
| logic | sequencer (BIAS, TRIM, BAND, INJECT, CENTRE, TRACK, FAIL), lock detector, sticky loss of lock, integrator and sigma-delta | 430 flip-flops after synthesis, 10 model cases passed | `logic` |

## Power

| Block | tt, mW | Source |
|---|---|---|
| output buffer into 2 × 100 fF | 8.3 | `buf`, schematic |
| pulse generator and injector driver | 1.6 | `pulsegen_timing.sp`, schematic |
| whole design in lock, tracking on | 14.3 | `loop`, schematic |

The buffer draws 3.3 mW more than the plan allowed, because full swing at ss into 100 fF needs a 16 µm output stage and a tailed input pair.

## Open items

- Each pulse pushes the phase by about 0.16 rad at the middle of the lock range at tt, so the range is lopsided and lock_down misses at ss. Most of the push comes from the injector's switch gate, which a 3 µm device holds through the second half of the reference period (doc/notes/inj-phase-push.md). A 40 µm hold device balances the range (+11.1 / −9.9 MHz at tt, +4.5 / −7.0 MHz at ss in the lock bench) and is not in the design yet. With it and the smaller bank below, every loop decision stepped the tracking code up at every corner, while the centre and quad samplers agreed at each decision, and the cause is not found (doc/notes/loop-decision-sign.md).
- The centre front end holds within 1 ps of one instant over temperature, but the phase-response zero moves about 7 ps, so hold_drift and hold_skew are not met.
- The DAC span is short of the band step plus twice the temperature drift, so a ramp from −40 °C drives the DAC to its end on the model. A smaller bank step with a temperature-shaped varactor tap meets both drift rows on the model at tt and ss (0.018 and 0.073, no slips) and misses them at ff (doc/notes/tank-span-drift.md, doc/notes/model-ff-rising-ramp.md), and waits on the same loop decisions.
- The front ends' coupling nodes move with the tank amplitude, so the tank does not see one constant load.
- div2 divides by three in the lowest band at ss.
- The tank decks that build the model's table drive the band bits from ideal sources, while loiva_top drives them through kit buffers, which lowers the tank by about 27 MHz (doc/notes/loop-deck-offset.md). The loop bench measures the whole deck's own offset and moves the code by it.
