# Loop decisions with the smaller bank and the pulse node hold

What was seen: with the bank at 0.65 of its step, the varactor tap's lower leg mostly in rsil, 21 µm varactor sections and the pulse node held from refn (tank-span-drift.md, inj-phase-push.md), the loop bench's transistor run stepped the tracking code up at all three decisions at every corner, where decision_sign needs every decision to step down. With the design before that change, all decisions stepped down at every corner in the clean-clone run.

The change also carried the model fit's new walk, its quiet-window reference, its reduced loads and its fit at the corner's temperature alone (model-map-walk.md, model-map-reference.md, model-corner-fit-loop.md). Every run below is schematic for the transistor part and model for the settled start, from private configurations.

| Run | Corner | Start code (settled + 1, moved by the probe) | Held mean | Decisions | held_error | spur |
|---|---|---|---|---|---|---|
| fit_loop_tt | tt | 153, moved to 170 | −92.0 mV | samp 0, quad 0, all up | 110.0 mV | −38.3 dBc |
| centre_late_loop_tt, centre hold 3 ps later | tt | 153, moved to 170 | −73.6 mV | samp 0, quad 0, all up | 91.2 mV | −37.1 dBc |
| probe_early_loop_ss | ss | 134, moved to 135 | −98.4 mV | samp 0, quad 0, all up | 119.2 mV | −34.2 dBc |
| probe_early_loop_ff | ff | 161, moved to 194 | −66.7 mV | samp 0, quad 0, all up | 81.8 mV | −39.9 dBc |
| probe_late_loop_tt, probe after the start transient | tt | 153, moved to 174 | +34.9 mV | samp 1, quad 1, all up | 26.8 mV | −37.4 dBc |
| probe_late_loop_ss, the same | ss | 134, moved to 138 | −48.1 mV | samp 0, quad 0, all up | 63.9 mV | −39.7 dBc |
| probe_late_loop_ff, the same | ff | 161, moved to 199 | −7.2 mV | samp 0, quad 0, all up | 20.5 mV | −35.1 dBc |

Each run counted 288 oscillator periods, and lock_typical read 7.5, 7.4, 13.9, 5.2, 3.6, 6.9 and 2.8 degrees peak to peak in the order of the table. The subharmonic read −43.7 dBc at tt on the first two runs and −37.3 to −54.5 dBc on the others.

## The probe's start transient

The probe reads the whole deck's free-running frequency between 0.5 ns and the first reference edge at 3 ns, right after the start from the tank deck's state. A restart lifts the tank by 2 to 4 MHz for a few ns (tank-load-settling.md). Read from 3 to 7 ns instead, the probe gave 2.9, 2.5 and 2.7 MHz lower at tt, ss and ff, so the start moved 4, 3 and 5 codes up. The held voltage moved by 127, 50 and 60 mV, and at tt its sign turned, but the quad decision turned with it, so every decision still stepped up.

## Cause

Not found. In every run the centre and quad decisions agree (e = samp XOR quad = 0), while the tracking code sits 1 LSB above the model's centre. Two things are known to move the transistor run's centre away from the model's. The centre front end holds 6.7 to 7.8 ps before the phase-response zero at tt and ss (98 mV at 27 °C at tt on the lock bench), which the model leaves out and which the in-lock trim, held at 0 in this bench, would null. And the start is placed by the whole deck's offset from the model's table, which the probe reads a few MHz differently depending on its window, against a lock range of about ±10 MHz and a code step of 0.75 MHz. A centre hold 3 ps later (pulsegen-centre-hold.md) moved the held mean by 18 mV and left the decisions as they were.

In probe_late_loop_tt the centre's held voltage had the sign that the model predicts at code + 1 (+34.9 mV against +11.75 mV), and the quad decision was 1. The model's quad input is A cos(theta - middle), which is positive at the model's lock point, so the next step is to read the model's own samp and quad at code + 1 and compare them with the transistor run's, decision by decision, before the start placement is changed.

## What was done

The change is kept on branch tank-span-hold, and the design, its benches and the model fit stay as they were signed off, so decision_sign stays met. The change enters once the loop bench's start carries the trim that the in-lock trim search would give, or the model carries the measured hold instant, and the decisions step down at every corner.
