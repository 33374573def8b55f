# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own runs (rusage), from a clean-clone run of `make test` on commit 214b717 on an 8-core machine, with every bench of the three corners sharing the cores. That run took 50 minutes of wall time: about 4 minutes to build the logic's libraries, the model, the drawn core and its extraction and the logic's routed layout, 2 minutes of pytest (420 tests), about 1.5 minutes for the drawn core's configuration, 30.5 minutes for the whole design's benches and 12.5 minutes for its planted faults. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 412 s | 347 s | 378 s | yes at tt, 1.1 times |
| lock | 8 min | 1,627 s | 1,156 s | 1,092 s | yes, 2.3 to 3.4 times |
| model (fit and runs) | 8 min | 355 s | 338 s | 336 s | no |
| loop: model fit and settle, tank deck and probe, whole deck | 14 min | 196 + 96 + 412 = 704 s | 193 + 95 + 372 = 660 s | 211 + 118 + 427 = 756 s | no |
| step: model fit and settle, tank deck and probe, whole deck | 12 min | 222 + 112 + 146 = 480 s | stopped, no figure | 231 + 107 + 200 = 538 s | no |
| budget | 8 min | 482 s | 499 s | 488 s | yes, about 1.03 times |
| cover (drawn core, extracted) | | 68 s | 65 s | 66 s | |
| vdac (20 samples at tt) | 7.5 min with sampler | 158 s in all | | | no |
| logic, bringup | | 65 s, 26 s | | | |
| faults: model bench with the varactor fault | | 400 s | 343 s | 378 s | |
| sampler (20 samples at tt), sampler_timing, buf, pulling | 10 min | deck benches that print no CPU figure; under 2 minutes each in earlier runs | | | not measured here |

The lock bench grew from 666, 492 and 484 s (the run of 48448c3) when it began to read the gated detector: four transient runs at each temperature, a gated and a fired run at −1.5 and +1.5 MHz of detuning, about 14,300 time points each, since the gated step's slope and zero at each temperature need two detunings, and each needs its own fired run to cancel the lock's settling (doc/notes/lock-gated-settling.md). The step bench at ss stops at the model's start, because the model's relock there does not shrink at every pulse, so it gives no time constant.

Added up, the benches and the faults took about 222 CPU minutes for the three corners (the deck benches estimated), against the plan's 200 for the benches alone; the lock bench alone is 65 minutes of it. On 8 cores this is 50 minutes of wall time, inside CI's 120. A 2-core machine would need about 111 minutes for the benches and faults and about 6 more for the builds and tests, about 117 minutes in all: at CI's limit, so the lock bench's gated runs are the first place to save CPU.

The gated detector that is kept aside (doc/notes/gated-detector-kept-aside.md) would add about 940 s a corner to the model bench and about 500 s a corner to the loop bench, which puts it past CI's time on 2 cores.
