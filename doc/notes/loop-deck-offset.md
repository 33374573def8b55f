# Whole deck below the model's tank table

What was seen: in the loop bench the whole transistor deck free-ran 31 to 58 MHz below the frequency that the model's tank table gives for the same band and code. At tt in band 4 at code 147 the probe read 5957.3 MHz, 42.7 MHz below 24 x fref and 50.4 MHz below the table. The bench moved the start code by that offset (147 to 221), and the run then missed held_error, decision_sign and, at ff, lock_corners.

Cause: two effects, one a bench mistake and one a real load that the tank decks leave out.

1. The loop bench's tank deck holds each node that a dropped block drives through 1 kOhm at its operating-point voltage. The tuning DAC is a current source into the varactor's 3.2 kOhm tap divider, so the hold put vtune at 0.76 of its level (0.224 V in place of 0.292 V at code 147, 0.337 V in place of 0.439 V at code 221). The whole deck starts from the tank deck's state, and its vtune keeps that error for the DAC's 130 ns output pole, far longer than the probe or the loop run. This accounts for 21 MHz at code 147.
2. The tank decks of the osc, model and lock benches drive the bank's band bits from ideal sources. In loiva_top the bits come through sg13g2_buf_1, whose output resistance lets the switch gates follow the tank (74 mV pp on the on bit's line). The tank runs 27 MHz lower with the buffers than with ideal sources at tt in band 4, of which the on bit gives about 9 MHz and the off bits the rest.

The remaining few MHz lie in the table itself (the tt table is interpolated between the -40 C and 125 C tables, and the tank decks' 100 Ohm vtune source sets vtune 3 % low) and in the probe's static front-end state.

All figures below are from the schematic at tt, band 4, code 147, 100 steps a 6 GHz cycle, read from 0.5 to 3.0 ns and not corrected for trap.

| Deck | Frequency (MHz) |
|---|---|
| whole deck probe as the bench ran it (vtune 0.224 V) | 5957.3 |
| whole deck, vtune at its operating point (0.292 V) | 5978.7 |
| the same, read after 18 ns without reference edges | 5974.9 |
| the same, band bits from ideal sources | 5999.7 |
| the same, only the on bit (band2) from an ideal source | 5987.5 |
| the same, pulse generator outputs held by ideal sources (injector off, front ends holding) | 5981.2 |
| the same, tuning DAC replaced by a source with 100 Ohm and 20 pF | 5978.7 |
| the same, TSPC divider stages removed | 5978.7 |
| model's tank deck, vtune 0.292 V at the node | 6003.0 |
| the same, front ends tracking | 6003.4 |
| the same, band bits through sg13g2_buf_1 | 5976.0 |
| the same, vtune through the deck's 100 Ohm (0.283 V at the node) | 6000.5 |
| model's table at 27 C (interpolated from -40 C and 125 C, front-end shift included) | 6007.7 |
| whole deck probe with the fixed hold | 5979.1 |

Fix: the loop bench first finds the operating point of its tank deck with every cut node on a stiff source, and raises each hold source by the current that the deck draws there times the hold resistance (loiva/top.py hold_sources). The tank deck's vtune now sits within 1.5 mV of the operating point, and the probe at code 147 reads 5979.1 MHz, 28.6 MHz below the table. The band-bit buffers belong in the tank decks that build the table (loiva/tank.py and the lock bench's map deck), with sg13g2_buf_1 in the cell lists of the osc and model benches, and a vtune source of 1 Ohm. With these the tank deck at code 147 reads within 1 MHz of the whole deck.

The loop bench at tt with the fixed hold (schematic) gave these figures against the clean-clone run before the fix.

| Figure at tt | Before | Fixed hold |
|---|---|---|
| whole deck from the table at the model's code + 1 (MHz) | -50.4 | -28.6 |
| start code after recentring | 221 | 189 |
| held_error_mv | 163.3 | 58.0 |
| held_mean_mv | -110.7 | -45.4 |
| decisions up / down | 3 / 0 | 0 / 3 |
| phase_pp_deg | 15.5 | 1.1 |
| phase_mean_deg | 19.1 | -6.8 |
| spur_dbc | -36.4 | -33.0 |
| subharmonic_dbc | -36.5 | -61.0 |
| power_mw | 14.3 | 14.3 |

At ff with the fixed hold (and the model table measured at -40 C alone) the probe read 35.4 MHz below the table, against 57.8 MHz before. The run locked at 0.9 degrees peak to peak with every decision down, but at -34.3 degrees, with held_error 211.5 mV and spur -21.3 dBc, which the front-end shift described below explains (-16.7 MHz at ff).

At tt the decisions now step down and the read cycles are quiet, while the held voltage still lies 58 mV from the model's prediction, which the hold skew leaves open (loop-model-start.md).

A second tt run used a copy of the tank decks with the band bits through sg13g2_buf_1 and a 1 Ohm vtune source, and a model table measured at 27 C alone. The model then settled in band 3 at code 87, and the probe read the whole deck 9.3 MHz above the table at code 88. The run locked (2.7 degrees peak to peak, decisions 0 up and 3 down, held_error 53.7 mV, spur -32.7 dBc, subharmonic -53.4 dBc).

That remaining 9.3 MHz is mostly the front ends. The probe ends before the first reference edge, so the front ends are still, while the table carries their toggling shift (-11.4 MHz in that run, -2.65 MHz in the clean-clone run). Compared like for like, the whole deck lies 2.1 MHz below the table. The recentring therefore moves the code by the toggling shift too much, and it must compare the probe with the table less that shift. The toggling shift itself is read while the loads still settle from the state of the sweep (about 10 MHz over the first 3 ns of the unpulsed deck), so its value is uncertain by several MHz.

## Like for like, after the restart

The probe now runs the whole deck at the start code and placement with the reference running, the injector's enable low and the front ends toggling, which is the state of the model's table (its idle tank table plus the toggling shift read in the per-pulse runs' quiet periods), and it reads the frequency over the third reference period, after the restart has died away (commit cd6549d). At tt (run_loop, schematic, circuits of 8c19307) its three periods read 6006.204, 6003.121 and 6003.141 MHz at code 155 + 1/2: the first period carries the restart's lift of 3.1 MHz, and the second and third agree within 0.02 MHz. Against the model's table at the same code (model) the whole deck lies +1.07 MHz away, and table_offset, the row of the project's own within ±2 MHz, is met. The recentring moved the start from 155 + 1/2 to 153 + 1/2, which leaves the whole deck 0.22 MHz below the model's detuning at 155 + 1/2.
