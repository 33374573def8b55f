# Sampler: dummy load for the toggling tank

The osc bench read a frontend_shift of +0.80, +1.13 and +0.70 MHz at tt, ss and ff (blocks_osc3_tt, blocks_osc3_ss, blocks_osc3_ff, schematic), against a limit of 0.2 MHz. The dummy then had a 3 µm switch and a 1.7 µm capacitor, balanced under the earlier bank (sampler-dummy-load.md), and the front ends loaded the tank more while holding than while tracking (tank-load-settling.md).

## Hand decks

You can repeat these runs from the bench's own front-end decks of blocks_osc3_tt (band 8), blocks_osc3_ss (band 5) and blocks_osc3_ff (band 11), all at code 128, with the dummy resized in the deck's input stage (build/dev/dummy_hand, schematic). The idle deck runs 36 ns from the tuning curve's state with trk held, and the toggling deck starts from the end state of the bench's idle run at the walking period. The shift is read against the resized idle deck's last 4 ns, and the sideband as the bench reads it.

| Dummy switch | Capacitor | Corner | Idle, holding | Shift | Sideband |
|---|---|---|---|---|---|
| 3 µm | 1.7 µm | tt | 5986.88 MHz | +0.80 MHz | −53.8 dBc |
| 3 µm | 1.6 µm | tt | 5987.99 MHz | +0.08 MHz | −51.7 dBc |
| 3 µm | 1.6 µm | ss | 5998.13 MHz | +0.29 MHz | −49.7 dBc |
| 3 µm | 1.6 µm | ff | 5992.97 MHz | +0.12 MHz | −54.5 dBc |
| 2 µm | 1.6 µm | tt | 5994.07 MHz | −2.60 MHz | −43.5 dBc |
| 4 µm | 1.6 µm | tt | 5982.49 MHz | +2.46 MHz | −51.6 dBc |
| 4 µm | 1.5 µm | tt | 5983.50 MHz | +1.79 MHz | −54.9 dBc |
| 4 µm | 1.4 µm | tt | 5984.46 MHz | +1.16 MHz | −56.8 dBc |
| 4 µm | 1.26 µm | tt | 5985.72 MHz | +0.31 MHz | −53.5 dBc |
| 4 µm | 1.22 µm | tt | 5986.06 MHz | +0.08 MHz | −52.6 dBc |
| 4 µm | 1.22 µm | ss | 5996.18 MHz | +0.08 MHz | −49.9 dBc |
| 4 µm | 1.18 µm | ss | 5996.58 MHz | −0.19 MHz | −49.0 dBc |

With the front ends held in track, the tt idle deck settled at 5988.04 MHz with the old dummy, so a 1.6 µm capacitor balances the two static states within 0.05 MHz. A static balance still leaves a shift, and the sideband grows as the shift falls.

The phase of the toggling tank, folded over the toggling period, jumps forward by about 10 mrad at tt and 14 mrad at ss (4 µm, 1.22 µm) where the front ends go from track to hold, and much less where they go back. For the mean frequency to stay at the idle one, the tank must run below it for the rest of the period. With the 3 µm dummy at zero shift that happens almost entirely while tracking, and the resulting sawtooth of phase gives the 250 MHz sideband. At equal shift a 4 µm dummy switch gave about 1 dB less sideband than a 3 µm one. By these slopes a wider switch would need a capacitor below the smallest MIM (1.14 µm) to keep the hold load.

## Bench runs

The osc bench with a 4 µm dummy switch and a 1.23 µm capacitor (build/dev/dummy.toml, runs dummy_osc_tt, dummy_osc_ss and dummy_osc_ff, schematic) met every row at tt and ss and missed frontend_shift at ff.

| Row | tt | ss | ff |
|---|---|---|---|
| frontend_shift | +0.134 MHz | +0.142 MHz | +0.501 MHz |
| frontend_sideband | −52.79 dBc | −50.13 dBc | −58.25 dBc |
| band_low | 5.64812 GHz | 5.50316 GHz | 5.79976 GHz |
| band_high | 6.4969 GHz | 6.38142 GHz | 6.55941 GHz |
| band_overlap | 94.82 MHz | 99.17 MHz | 84.13 MHz |
| dac_span | 58.74 MHz | 64.43 MHz | 41.56 MHz |
| code_step | 0.753 MHz | 0.8887 MHz | 0.61 MHz |
| tspc_step | 0.017 MHz | 0.006 MHz | −0.012 MHz |
| divider | 0 | 0 | 0 |

The sampler_timing bench at tt read the same figures with this dummy as with the old one (dummy_sampler_tt against dummy_sampler_base_tt): sampler_rc 4.431 ps in both, which misses its 1 ps limit either way, hold_delay_ps −6.200 against −6.197, and decision 591.5 against 592.5 ps.

So none of the sizes tried has met frontend_shift and frontend_sideband at every corner. A smaller capacitor, which ff needs for its shift, costs sideband at ss, where 0.13 dB is left. The dummy stays at 3 µm and 1.7 µm. A remedy has to shrink the forward phase jump at the track-to-hold edge, which none of these sizes removed.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the osc bench that this note's runs used, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
