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

The change entered the design in commit 464e76f on main and was kept aside in ce63654, its revert, which put the design, its benches and the model fit back as they were signed off, so that decision_sign stayed met; c558bbf brought the change back. It was to stay in once the loop bench's start carried the trim that the in-lock search would give, or the model carried the measured hold instant, and the decisions stepped down at every corner.

## With the in-lock trim and half an LSB

The loop bench now starts with the trim that the model's in-lock search reaches at the middle of the lock range (loiva/model.py in_lock_trim), on a model whose samplers hold at the measured instants (c053fc6), and with the integrator half an LSB above the settled code (commits cd6549d and 8f88ae4). The probe reads the whole deck with the front ends toggling and the injector off, after the restart. At tt, on the circuits of 8c19307 (run_loop, schematic for the transistor part, model for the start):

| Figure | Value |
|---|---|
| model's settled code, trim (model) | 155.12, 29 |
| start code after recentring | 153 + 1/2, table_offset +1.07 MHz, the whole deck 0.22 MHz below the model's detuning at 155 + 1/2 |
| model's centre held voltage at 155 + 1/2, as hold_p − hold_n (model) | +52.74 mV, comparator input −5.26 mV with trim 29 |
| centre held voltage at the three decisions (schematic) | +41.65, +46.91, +46.41 mV |
| decisions (schematic) | samp 0, quad 1 at all three: every one steps down |
| decision_sign | 0 up, met |
| held_error | 11.09 mV, missed by 1.09 mV (loop-held-error.md) |

So with the trim the decisions step down at tt. The quad decision is 1, as the model's quad held voltage, 261.9 mV sin(θ + 90.13°), gives at its lock point, and the centre decision turned to 0 because the trim of 29 raises its threshold by about 58 mV at the nominal 2 mV a code, more than the 45 mV that the centre front end holds. The same run before the model's holds took the third harmonic (smoke_loop_tt, trim 22 from the first harmonic, threshold about 44 mV) held the same voltages, +41.70 to +46.97 mV, and stepped up at all three decisions: the model's comparator input there was −5.7 mV, and half an LSB moves the model's held voltage by about 7 mV, so the decisions rest on a margin smaller than the 10 mV that held_error allows. The other corners were not run.
