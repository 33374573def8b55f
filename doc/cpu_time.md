# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own ngspice runs (rusage), from `signoff sim signoff/loiva.toml BENCH --corner CORNER` runs of this revision on an 8-core machine shared with other runs. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 1,330 s | 1,087 s | 1,192 s | yes, about 3.5 times |
| lock | 8 min | 1,595 s | not run | not run | yes, about 3.3 times |
| sampler (20 samples at tt) | 7.5 min | 338 to 470 s | | | near |
| vdac (20 samples at tt) | 7.5 min | about 420 s | | | no |
| sampler_timing | none set | 59 s | 70 s | 61 s | |
| buf | 1 min | 48 s | 44 s | 51 s | no |
| model | 8 min | 910 s | 817 s | 1,014 s | yes, about 2 times |
| loop, model fit and settle | | about 780 s | | | |
| loop, whole deck (34,000 time points) | 14 min in all | 600 to 760 s | | | yes with the fit, about 2 times |
| step | 12 min | about the same as loop | | | yes, about 2.3 times |
| logic (no corner) | 10 min with reset, bring-up and pulling | 120 s | | | no |

Four benches run over their targets, and each is a design failure with a note. The osc bench loads the tank with every load as its whole subcircuit, which runs at 100 to 145 time points a second against 640 for the bare tank (doc/notes/tank-bench-cpu.md). The lock bench runs the tank with its full loads for three maps (doc/notes/lock-bench-time.md). The model bench spends most of its time on the tank and pulse decks at both temperature ends, and only about 170 s on the model runs (doc/notes/model-bench-cpu.md). The loop and step benches each repeat the model bench's fit at the corner, about 13 minutes, before their own whole-deck run of about 13 minutes (doc/notes/loop-cpu-time.md).

Added up, the benches take about 390 CPU minutes for the three corners, against the plan's 200. On 8 cores that is about 55 to 65 minutes of wall time, inside CI's 120. On a 2-core machine it would take about 200 minutes, so a lighter fit in loop and step, a bare tank with the loads' input devices in osc and lock, and fewer maps at the temperature ends are needed before the project moves to a smaller machine.
