# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own ngspice runs (rusage), from a clean-clone run of `make test` on an 8-core machine (3,471 s of wall time), with every bench of the three corners sharing the cores and nothing else running. The sampler and vdac rows are from the run before it, whose machine was more loaded. The sampler decks report no CPU, so their wall time stands in. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 369 s | 318 s | 347 s | at tt, by 9 s |
| lock | 8 min | 1,062 s | 682 s | 694 s | yes, 1.4 to 2.2 times |
| sampler (20 samples at tt) | 7.5 min | about 23 s a sample wall, 460 s | | | no |
| sampler_timing | | about 90 s wall | about 90 s wall | about 85 s wall | |
| vdac (20 samples at tt) | 7.5 min | 27 to 46 s a sample, 745 s | | | yes, about 1.7 times |
| buf | 1 min | under 1 min | | | no |
| model | 8 min | 872 s | 849 s | 1,068 s | yes, 1.8 to 2.2 times |
| loop, model fit and settle | | 688 s | 680 s | 690 s | |
| loop, tank deck and probe | | 87 s | 79 s | 98 s | |
| loop, whole deck (34,000 to 38,000 time points) | | 805 s | 747 s | 840 s | |
| loop in all | 14 min | 1,580 s | 1,506 s | 1,628 s | yes, about 1.9 times |
| step in all (fit, tank deck, whole deck) | 12 min | 1,629 s | 1,931 s | 1,709 s | yes, 2.3 to 2.7 times |
| logic (no corner) | 10 min with reset, bring-up and pulling | 171 s | | | no |

The osc and lock benches load the tank with each load's input stage, derived in code from the circuit files, with the nets that the stage leaves out held at the whole deck's operating point. That deck runs at about 250 time points a second against 117 for the whole loads, and reads the tank within 0.03 MHz of them (doc/notes/tank-bench-cpu.md). The osc bench also reads the divider over two div62 half periods instead of two 42 ns runs. Together these took osc from about 1,650 to about 600 CPU seconds a corner and lock from 2,150 to 1,300 in a loaded run (doc/notes/lock-bench-time.md).

Five benches still run over their targets, and each is a design failure with a note. In osc the rest is about 90 short runs with 0.9 s of start-up each, the TSPC runs with whole dividers and the DAC's DC sweep. In lock the pulsed decks take 71 % of the time, and the corner's map alone needs about 32,000 points, more than 8 minutes buy. The model, loop and step benches each fit the model at the corner, and in that fit the per-pulse pair of runs takes about 660 s (doc/notes/model-bench-cpu.md, doc/notes/loop-cpu-time.md). A lighter fit at the corner temperature alone was tried and left out, because the map's phase walk then failed to cover the half cycle in one case (doc/notes/model-map-walk.md). The vdac bench's DC sweep of 256 codes falls back to gmin stepping at 71 codes (doc/notes/vdac-sweep-time.md).

A lighter model fit was built and run on branch tank-span-hold, together with the smaller bank, and is not in the design, because with that bank every decision of the loop bench stepped up (doc/notes/loop-decision-sign.md). Its tank table and per-pulse decks use the tank loads as their input stages, and its walk covers the half cycle in one pulsed run in most cases. The model bench took 520, 468 and 480 CPU seconds at tt, ss and ff with it (fit 407, 361 and 370 s, private runs fit_model_tt, fit_model_ss and fit_model_ff), and the fit at the corner's temperature alone, which the loop and step benches would use, took 293 s at tt (fit_fitreduced_tt). The same fit with whole loads took 520 s and gave the same lock range within 0.01 MHz (doc/notes/model-bench-cpu.md). With it the loop bench would take about 1,250 CPU seconds a corner, of which the whole-deck run is 880 to 980 s, so the whole-deck run alone would then hold the loop bench over its 14-minute target.

Added up, the benches took about 300 CPU minutes for the three corners in this run, against the plan's 200. The same design took about 420 in the clean-clone run before it, so a bench's CPU figure moves by up to a third from run to run with the machine's load. On 8 cores the clean-clone run of `.ci/run` took 58 minutes of wall time (3,471 s), inside CI's 120. A 2-core machine would need about 150 minutes, so it cannot finish CI until the model fit, the lock maps and the whole-deck runs are cut further.
