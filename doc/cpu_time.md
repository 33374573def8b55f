# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own ngspice runs (rusage), from a clean-clone run of `make test` on an 8-core machine, with every bench of the three corners sharing the cores. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 1,787 s | 1,515 s | 1,678 s | yes, about 4.6 times |
| lock | 8 min | 2,513 s | stopped | 1,789 s | yes, about 4.5 times |
| sampler (20 samples at tt) | 7.5 min | 338 to 470 s | | | near |
| vdac (20 samples at tt) | 7.5 min | 31 to 45 s a sample, about 730 s | | | yes, about 1.6 times |
| buf | 1 min | 44 to 51 s | | | no |
| model | 8 min | 1,281 s | 1,298 s | 1,324 s | yes, about 2.7 times |
| loop, model fit and settle | | 1,107 s | 1,099 s | 1,064 s | |
| loop, whole deck (34,000 to 38,000 time points) | | 954 s | 1,010 s | 1,012 s | |
| loop in all | 14 min | 2,186 s | 2,235 s | 2,199 s | yes, about 2.6 times |
| step | 12 min | about as loop | | | yes |
| logic (no corner) | 10 min with reset, bring-up and pulling | 165 s | | | no |

The whole deck ran at 34 to 38 time points a second in this run, against the plan's 51, because 8 benches shared 8 cores with the run's other work.

Five benches run over their targets, and each is a design failure with a note. The osc bench loads the tank with every load as its whole subcircuit, which runs at 100 to 145 time points a second against 640 for the bare tank (doc/notes/tank-bench-cpu.md). The lock bench runs the tank with its full loads for three maps (doc/notes/lock-bench-time.md). The model bench spends most of its time on the tank and pulse decks at both temperature ends, and only about 170 s on the model runs (doc/notes/model-bench-cpu.md). The loop and step benches each repeat the model bench's fit at the corner before their own whole-deck run (doc/notes/loop-cpu-time.md). The vdac bench's DC sweep of 256 codes takes about 35 s a sample.

Added up, the benches take about 700 CPU minutes for the three corners, against the plan's 200. The clean-clone run had been at work for 65 minutes, with the step bench still running at ss and ff, when this page was written, and it is expected to take about 100 minutes of wall time on 8 cores. That is inside CI's 120 with little margin, and a 2-core machine could not finish it. A lighter fit in loop and step (the corner temperature and the bands near 24 x fref only), a bare tank with the loads' input devices in osc and lock, and fewer maps at the temperature ends are needed first.
