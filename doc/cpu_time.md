# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own runs (rusage), from a clean-clone run of `make test` on commit 7c2069e on an 8-core machine, with every bench of the three corners sharing the cores. That run took 61 minutes of wall time: about 4 minutes to build the logic's libraries, the model, the drawn core and its extraction and the logic's routed layout, 2 minutes of pytest (426 tests), about 1.5 minutes for the drawn core's configuration, 31 minutes for the whole design's benches and 23 minutes for its planted faults. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 615 s | 551 s | 577 s | yes, 1.5 to 1.7 times |
| lock | 8 min | 1,544 s | 1,135 s | 1,091 s | yes, 2.3 to 3.2 times |
| model (fit and runs) | 8 min | 727 s | 541 s | 535 s | yes at tt, 1.5 times |
| loop: model fit and settle, tank deck and probe, whole deck | 14 min | 212 + 102 + 324 = 638 s | 210 + 96 + 339 = 645 s | 226 + 106 + 341 = 673 s | no |
| step: model fit and settle, tank deck and probe, whole deck | 12 min | 198 + 92 + 135 = 425 s | stopped, no figure | 210 + 93 + 182 = 485 s | no |
| budget | 8 min | 460 s | 458 s | 446 s | no |
| cover (drawn core, extracted) | | 66 s | 65 s | 68 s | |
| vdac (20 samples at tt) | 7.5 min with sampler | 159 s in all | | | no |
| logic, bringup | | 57 s, 24 s | | | |
| faults: model bench with the varactor fault | | 723 s | 682 s | 647 s | |
| sampler (20 samples at tt), sampler_timing, buf, pulling | 10 min | deck benches that print no CPU figure; under 2 minutes each in earlier runs | | | not measured here |

The osc bench runs the divider chain near 6.0 GHz at 125 °C at 1.14, 1.20 and 1.26 V (row divider_hot): at each supply a DAC transfer, two operating points, a 5 ns settling run and a 29 ns run of the divider chain, about 190 s a corner in all. The lock bench reads the gated detector: four transient runs at each temperature, a gated and a fired run at −1.5 and +1.5 MHz of detuning, about 14,300 time points each, since the gated step's slope and zero at each temperature need two detunings, and each needs its own fired run to cancel the lock's settling (doc/notes/lock-gated-settling.md). The step bench at ss stops at the model's start, because the model's relock there does not shrink at every pulse, so it gives no time constant.

The model bench runs the per-pulse decks at both temperature ends as well as at the corner, about 150 to 180 s each, so that its drift ramps read the front ends' measured held curves, and its model runs step at 8 ns (doc/notes/model-cosim-step.md), about 62 s a ramp; it took 727 s at tt against 329 s in the run of 861a3ae, and the varactor fault reruns it at every corner.

Added up, the command benches and the model fault took about 239 CPU minutes for the three corners, and the deck benches a few more, against the plan's 200 for the benches alone; the lock bench alone is 63 minutes of it and the model bench with its fault 64. On 8 cores this is 61 minutes of wall time, inside CI's 120. A 2-core machine would need about 120 minutes for the benches and faults and about 6 more for the builds and tests, about 126 minutes in all: past CI's limit. The places to save are the lock bench's gated runs and the corner's per-pulse map, which the model, loop, step and budget benches each run again at every corner.

The gated detector that is kept aside (doc/notes/gated-detector-kept-aside.md) would add about 940 s a corner to the model bench and about 500 s a corner to the loop bench, which puts it past CI's time on 2 cores.
