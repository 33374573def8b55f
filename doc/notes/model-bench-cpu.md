# Model bench over its CPU target

What was seen: the model bench's target is 8 CPU minutes a corner, and at tt it took 910 s. The model runs
themselves (two cold starts with a loss-of-lock step, two cold starts with a 10 ms ramp) took about 170 s.
The rest went on the block decks, whose tank runs took 4 to 8 s each on the loaded machine.

Attempt 1: every band at mid-code and the three bands nearest 24 x fref at five codes, at both temperature
ends, about 60 tank runs. Stopped after 12 minutes in the tank sweep.

Attempt 2: four bands at mid-code with 1 / f^2 fitted over the band code, and the two nearest bands at five
codes, at both ends (28 tank runs), the corner's own settle, and the per-pulse pair (unpulsed and 14 pulses).
910 s at tt alone, and 1,281 / 1,298 / 1,324 s at tt / ss / ff in the clean-clone run. There the pulsed run
took 590 s (33,600 time points at about 57 a second), the unpulsed run 110 s, each tank table about 190 s,
the corner's settle at tt about 80 s and the model runs about 190 s.

Attempt 3: one band over its five codes at each temperature end in place of two, the other bands taking its
shape (10 tank runs fewer, about 85 s a corner). The second band's curve, from the first one's shape scaled
as f cubed, was within 0.9 MHz of its own runs at -40 C in the clean-clone run. At tt the changed table moved
the per-pulse case from band 4 code 128 to band 5 code 255, where the map's walk stalled and the fit stopped
with a gap of 110 degrees (model-map-walk.md). The bench keeps two curve bands, so its runs and figures are
those of the clean-clone run.

Fewer pulses were studied and not taken. The per-pulse run walks the tank's phase over the half cycle, one
point a reference period, and the fit needs every gap between the points below 45 degrees. On the clean-clone
maps of the three corners, with the front ends' shift of each, the 133 MHz walk and 14 pulses then left gaps of
at most 40 / 33 / 38 degrees at tt / ss / ff for every start phase, and 12 pulses do the same. With the map
scaled by 0.8 to 1.2 and the tank 3 MHz either way, 14 pulses left up to 45 / 36 / 84 degrees and 12 pulses
up to 84 / 40 / 87, and no constant walk from 126 to 240 MHz with 10, 11, 12 or 14 pulses, nor a chirped one
with 10 to 12, keeps every gap below 60 degrees at every corner. Two pulses fewer would save about 80 s a
corner for a map that fails more easily, so the map kept its 14 pulses. The walk by the golden share with
planned further walks (model-map-walk.md) covers these spreads, and the first run keeps 14 pulses so that
most cases need no second one. A shorter unpulsed reference moved
the reference frequency by 0.5 to 2.8 MHz, which moves both ends of the lock range by as much.

The reference frequency also moves with the tank deck's history: the same pair of runs started after another
chain of tank runs at tt gave a reference 2.5 MHz higher and a range of +20.1 / -1.6 MHz against
+17.4 / -3.6 MHz (loop-cpu-time.md). Both ends of the measured range were uncertain by that much. The
reference is read, since commit 2928389, from each pulsed run's own quiet periods after the restart's drift (model-map-reference.md).

## Tank loads as their input stages

Since commit 2928389, the tank table, the corner's sweep and the per-pulse runs use the tank deck with reduced loads, as the osc
bench does (tank-bench-cpu.md). Each sampler, div2 and the buffer load the tank as their input stage, and the nets
where they were cut are held at an operating point of the whole deck at each temperature. The pulse generator and
the injector stay whole. You can compare the two with the fit at 27 C alone at tt, which runs the same cases in the
same order on both decks.

| Fit at 27 C alone, tt, band 8 code 128 | Whole loads (fit_fitwhole_tt) | Input stages (fit_fitreduced_tt) |
|---|---|---|
| table at the case | 6,000.873 MHz | 6,000.825 MHz |
| quiet tank, front ends toggling | 5,986.277 MHz | 5,986.375 MHz |
| shift added to the table | -14.596 MHz | -14.450 MHz |
| lock range of the map | +11.979 / -8.432 MHz | +11.974 / -8.426 MHz |
| pulsed run | 351 s | 201 s |
| whole fit | 520 s | 293 s |

An earlier pair with the reference of the unpulsed run (fit_fitwhole_tt_1 and fit_fitreduced_tt_1) read
+15.650 / -6.359 and +15.537 / -6.401 MHz, shifts of -15.646 and -15.545 MHz, and 476 and 272 s. The two decks
agree within 0.15 MHz in every figure, and the pulsed run, which keeps the whole pulse generator, runs 1.7 times
faster.

## Fit at the corner's temperature alone

measured() in benches/model.py takes corner_only, and benches/loop.py corner_parameters uses it, since the loop and
step benches settle at the corner's temperature and run no drift ramp. It runs one DAC transfer and one tank table
at that temperature, with both ends of the model's table equal, so the model has no temperature slope. The model
bench keeps both temperature ends. The case that the per-pulse runs use keeps the reading and state of its run in
the table. A second run of the case after the table's last one started at code 255 and read 4 to 15 MHz high, as in
attempt 1 of loop-cpu-time.md. At tt the fit alone took 293 s (run fit_fitreduced_tt), of which the pulsed run took
201 s and the transfer, the table and the quiet run 92 s.

## CPU a corner

Runs fit_model_tt, fit_model_ss and fit_model_ff of the model bench, in a private configuration on the shared
machine with six to eight other simulations running, schematic, one ngspice thread a run.

| Corner | Fit before (clean-clone run) | Fit after | Bench before | Bench after |
|---|---|---|---|---|
| tt | about 1,100 s | 407 s | 1,281 s | 520 s |
| ss | about 1,100 s | 361 s | 1,298 s | 468 s |
| ff | about 1,060 s | 370 s | 1,324 s | 480 s |

The fit before is that of the loop bench in the clean-clone run (loop-cpu-time.md), which ran the model bench's
fit. Each fit after needed one pulsed run, of 219 / 204 / 221 s at tt / ss / ff. A case that needs a second or
third walk adds about as much again for each. The bench of commit 2928389 meets its target of 8 CPU minutes at ss and ff and
misses it by 40 s at tt.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the model fit's walk, reference and reduced loads of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
