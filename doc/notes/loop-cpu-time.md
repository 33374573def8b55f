# CPU time of the loop and step benches

In the clean-clone run the whole-deck run of the loop bench took 954 / 1,010 / 1,012 s of CPU at tt / ss / ff (34,000 to 38,000 time points, an entry of about 8.7 ns and 12 reference cycles at 100 steps a 6 GHz cycle), and its operating points, tank, pulse and probe decks another 122 to 126 s. That part alone is about 18 minutes, over the 14-minute target.

What failed: the model's fit at the corner, which the loop and step benches repeat because benches share no results, took 1,107 / 1,099 / 1,064 s of CPU at tt / ss / ff in the clean-clone run (the tank table of every band at both temperature ends, at tt a settle at 27 C, and the per-pulse map). With it the loop bench took about 37 minutes a corner, over its target, and the step bench about the same.

Attempt 1: the tank fitted at the corner's temperature alone (a corner_only switch of measured in benches/model.py, since removed), since the loop and step benches settle at that temperature from a preset band and code and run no drift ramp. The table comes from one tuning-DAC transfer and one sweep at the corner's temperature (four bands at mid-code and the band nearest 24 x fref over five codes), with no temperature slope, and the per-pulse pair runs on the same sweep. At tt the fit took 847 s in place of 1,101 s, of which the per-pulse pair took 663 s (571 s for the pulsed run) and the transfer and the table 185 s.

| Loop bench at tt | clean-clone run | attempt 1 |
|---|---|---|
| model fit, settle and step (CPU) | 1,107 s | 854 s |
| whole-deck runs and their setup (CPU) | 1,079 s | 979 s |
| lock range of the fitted map | +17.4 / -3.6 MHz | +20.1 / -1.6 MHz |
| settled start (band, code, phase) | 4, 146, 5.9 deg | 4, 160, 0.6 deg |
| model's step time constant | 6.96 ns | 6.42 ns |
| count | 288 | 288 |
| phase_pp_deg (lock_typical, at most 20) | 15.5 | 1.9 |

That run also carried the loop bench's other changes of the same day (loop-deck-offset.md), which moved the model's offset from the whole deck from -50.4 to -21.7 MHz, so the change of phase_pp_deg is not the fit's alone. The two maps differ because the per-pulse pair starts from the state that the tank runs before it leave: in the corner-only sweep the case ran at 6008.5 MHz against 6004.0 MHz earlier in the same sweep, and the unpulsed reference came out 2.5 MHz above the clean-clone run's, which moves both ends of the range by about as much.

Attempt 2: the same with the two bands nearest 24 x fref over five codes, as the model bench has them, so that at ss and ff the sweep and the map would be the clean-clone run's. At tt the per-pulse case became band 3 code 0, whose map is steep (+20 MHz up), and the points of the 14 pulses repeated every five pulses within a few degrees, leaving a gap of 46 degrees, so the fit stopped and the bench failed.

Neither attempt was taken. Which case the map runs on decides whether its walk covers the half cycle (model-map-walk.md), attempt 1 was not run at ss or ff, and attempt 2 fails at tt. The loop and step benches keep the model bench's fit, and the corner-only fit was taken out again until the walk holds for any case. With it the fit would take about 14 minutes a corner, of which the per-pulse pair is about 11, so even then the loop bench stays over its target. The tank loads as their input stages in the per-pulse deck are the step that remains.

## The lighter step and the corner fit at tt

With the model fitted at the corner's temperature alone (benches/model.py measured(env, corner_only=True)), the probe read over three reference periods with the front ends toggling, and the step bench entered with the step and read over two of the model's time constants (commit cd6549d), both benches met their targets at tt. Runs run_loop and run_step, one ngspice thread each, started together on an 8-core machine that ran two other benches meanwhile; circuits of 8c19307.

| CPU at tt | loop (run_loop) | step (run_step) |
|---|---|---|
| model fit, settle and step run (model_cpu_s) | 235.5 s | 235.9 s |
| operating points, tank, pulse and probe decks (setup_cpu_s) | 115.5 s, 32,383 time points | 117.1 s, 32,383 time points |
| whole-deck run (cpu_s) | 409.3 s, 34,242 time points | 172.1 s, 14,942 time points |
| in all | 760 s, 12.7 min (target 14) | 525 s, 8.8 min (target 12) |

The whole-deck runs ran at 84 and 87 time points a second. In a loaded CI run at 51 points a second the loop's whole-deck run would take about 670 s and, with the rest as here, the loop bench about 1,020 s, over its target again.
