# Per-pulse map walk stalling near the lock range

What was seen: with one curve band in the model bench's tank table at tt, the per-pulse case moved to band 5
code 255, and the 14 points of the pulsed run lay between 162 and 92 degrees, 2 to 5 degrees apart over the
last ten. The fit stopped with a gap of 110 degrees of the half cycle. A fit at 27 C alone, with its own
sweep, put the case at band 3 code 0, where the points repeated every five pulses within a few degrees and
left a gap of 46 degrees, and the fit stopped again. With the pulse generator's hold and the smaller bank of
464e76f, the loop bench's fit at tt stopped with a gap of 117 degrees in band 7 code 64.

Cause: the pulsed run detuned the reference by 133 MHz from the case's idle frequency. The map repeats every
half cycle, so that walk moves the phase back by only 0.2 rad a period, as a tank 8 MHz below 24 x fref would.
At band 5 code 255 the walk came to -0.17 rad a period against a lowest correction of -0.125 rad, so near the
lower end of the lock range the phase crawled. With the hold the range at tt became balanced (+11.1 / -9.9 MHz
in the lock bench), so the walk lay inside it and the phase stopped at a lock point. Against a steep map, as at
band 3 code 0 or at ff, the phase jumps instead and fills the half cycle only over several passes, or falls into
a short cycle. No fixed walk with 10 to 14 pulses keeps every gap below 45 degrees with the map 20 % stronger or
weaker and the tank 3 MHz either way.

## Fix

The first pulsed run walks the phase back by the golden share (0.382) of the half cycle each reference period.
Its period is (24 - 0.191) tank cycles, a reference near 252 MHz, about 48 MHz from the nearest half-cycle lock
and between the rotations of 1/3 and 2/5, where a map of the strength seen at tt and ss has no short cycle. When
the run leaves a gap over the fit's 45 degrees, loiva/fit.py plans a further run and merges its points. You set
the first pulse's phase of that run exactly by delaying the reference, since the tank runs free up to the first
pulse. Its walk is chosen on a rough series fitted to the points so far, and each choice is judged by the widest
merged gap that it leaves with that series scaled by 0.7 to 1.3 and shifted by 0.1 rad either way, because the
series is least reliable in the gaps it should fill. At most three runs are made, and after the third the bench
stops with the gap that remains. The fit's limit is unchanged.

The tests in tests/test_fit.py run this logic on synthetic maps with a mean, a second and a fourth harmonic, like
tt (0.26 rad), like ff (0.45 rad) and stronger (0.55 rad), each scaled by 0.8, 1.0 and 1.2 with the tank 3 MHz
either way and four start phases. Every case ends with all gaps under the limit within three runs, and a tank held
at one phase fails after the third. A wider study of the same maps (five scales, twelve start phases, 0.01 rad of
noise on each correction and 5 degrees of error in the planned first phase) gave the same, with 14, 12 or 10
pulses a run. There one walk by the golden share alone left gaps of up to 53, 57 and 106 degrees for the tt, ss
and ff maps, and three fixed walks merged up to 56 degrees. With 14 pulses the ff-like map needed a second run in
74 of 180 cases and a third in 2.

## Bench runs

Each of these covered the half cycle with its first run, on the schematic with the tank loads as their input stages.

| Run | Corner, fit | Case | Largest gap | Lock range of the map |
|---|---|---|---|---|
| fit_fitreduced_tt | tt, 27 C alone | band 8 code 128 | 32.3 deg | +11.97 / -8.43 MHz |
| fit_model_tt | tt, model bench | band 8 code 128 | 17.9 deg | +11.35 / -9.44 MHz |
| fit_model_ss | ss, model bench | band 5 code 128 | 18.3 deg | +5.87 / -5.52 MHz |
| fit_model_ff | ff, model bench | band 12 code 192 | 25.1 deg | +22.78 / -13.66 MHz |

The lock bench read +11.06 / -9.91 MHz at tt and +4.53 / -7.03 MHz at ss with the same circuits, and hand runs
at ff read +22.9 / -13.2 MHz (inj-phase-push.md).

Two runs of the fit at 27 C alone at tt forced other first walks in the same case. With the old walk of 0.064 of
the half cycle (run fit_fitforced_tt) the first run stopped at a lock point and left a gap of 147.5 degrees. The
planned second run (rotation 0.850, first phase 81.6 degrees) brought the merged gap to 25.1 degrees, and the map
read +11.87 / -8.83 MHz. A slow walk of 0.15 (run fit_fitslow_tt) covered the half cycle in one run with a gap of
39.0 degrees and read +11.90 / -8.89 MHz. The map's first harmonic came out at 0.245, 0.248 and 0.245 rad with
the golden, forced and slow walks, so the size of the walk does not change the map's shape that the step response depends on.

With every gap under 26 degrees the step bench still missed model_agreement at ss (116 %, transistors 7.15 ns,
model 15.45 ns, run fit_step_ss) and ff (81.6 %, 5.14 against 9.33 ns, run fit_step_ff), so the gaps were not
the cause of those misses.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the walk of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
