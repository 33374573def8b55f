# Loiva datasheet

Loiva multiplies a 250 MHz reference by 24 to give a 6.0 GHz differential CMOS clock. You feed it the reference, a 20 µA bias current and a 1.2 V supply, and it locks an LC oscillator to the 24th harmonic by injecting a narrow pulse at every reference edge. The tracking loop keeps the oscillator in the middle of its lock range, so the injection corner stays at its widest over temperature.

Every figure here names the run that made it and its source. A schematic figure comes from transistor-level SPICE with junction areas and estimated wire loads, and no layout. No figure comes from an extracted layout yet. Random jitter and phase noise are estimates from simulated sensitivities and device noise, and none is given yet.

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

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| lock_typical (tt) and lock_corners | ≤ 20 deg pp | 6.2 deg | 34.9 deg, slips | 7.8 deg | `loop` | schematic |
| spur | ≤ −40 dBc | −32.2 dBc | not locked | −31.4 dBc | `loop` | schematic |
| power, in lock with tracking on | ≤ 30 mW at tt | 10.1 mW | 7.1 mW | 12.7 mW | `loop` | schematic |
| pulling_beat | 79.6 to 80.4 kHz | 80.00 kHz | | | `pulling` | synthetic |
| pulling_comb | 9.44 to 9.64 dB | 9.54 dB | | | `pulling` | synthetic |

The loop figures come from the `loop` bench of `signoff run signoff/loiva.toml`. lock_corners at ss and the spur row are not met, and stand in signoff/pending with their reasons. Every other row of the specification is not built yet and stands there too.

## Blocks

The figures below come from each block's own bench, run by hand at each corner. None of these benches is part of the sign-off configuration yet.

| Block | MOSFETs | Figures | Bench |
|---|---|---|---|
| coil, osc, bank, var | 27 | 16 bands from 5.55 to 6.86 GHz at tt with vtune from 0.15 to 1.05 V, tail 2.0 mA, 0.47 V peak differential swing at mid-band | `osc_tank.sp` |
| vdac, bias | 80, 10 | vtune 0 to 0.50 V over codes 0 to 255 at tt, pole near 1.2 MHz | `vdac_transfer.sp`, `bias_check.sp` |
| pulsegen, inj | 38, 1 | pulse 34 ps (ff) to 61 ps (ss), sclk within 1.2 ps of the pulse centre, qclk 27 ps (ff) to 51 ps (ss) after sclk | `pulsegen_timing.sp` |
| sampler | 29 | double-tail comparator with PMOS inputs and an SR latch, 7-bit trim through a second input pair, offset 0.13 mV at tt without mismatch, trim range ±81 mV at tt (±72 mV at ff), decision 451 ps at tt | `sampler_offset.sp`, `sampler_trim.sp` |
| div2, div12, div4 | 26, 41, 21 | exactly 96 input periods at 5.5, 6.6 and 7.0 GHz at tt, ss and ff, div2 1.5 mW at tt, 5.3 fF a side on the tank | `div_chain.sp` |
| buf | 19 | 1.04 V swing into 100 fF at tt, 5.2 mW; at ss the swing is only 0.31 V | `buf_drive.sp` |

The tank figures were taken with a bench voltage on vtune over the DAC's former range. The DAC now spans 0 to 0.5 V, where the varactor's capacitance step lies, and the closed-loop code search finds about 1.8 to 2.5 MHz a code near mid-range.

## Open items

- The output buffer does not reach a CMOS swing at ss (1.14 V, 125 °C). A lighter clock load or a CML clock to the serializer is needed there.
- The varactor is twice the size the DAC range now needs, which makes the DAC step about three times the plan's 0.73 MHz.
- The sampler's trim range is about ±80 mV, not the planned ±120 mV, and its decision takes 451 ps at tt and 657 ps at ss.
