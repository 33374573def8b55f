# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own runs (rusage), from a clean-clone run of `make test` on commit ada1a48 on an 8-core machine, with every bench of the three corners sharing the cores. That run took 100 minutes of wall time: 4 minutes to build the logic's libraries, the model, the drawn core and its extraction, with the logic's routed layout building while pytest (451 tests) and the drawn core's configuration ran; 65 minutes for the whole design's benches; and 31 minutes for its planted faults, which signoff runs two corners at a time. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 618 s | 550 s | 585 s | yes, 1.5 to 1.7 times |
| lock | 8 min | 2,453 s | 1,716 s | 1,678 s | yes, 3.5 to 5.1 times |
| model (fit and runs) | 8 min | 4,569 s | 1,960 s | 1,693 s | yes, 3.5 to 9.5 times |
| locked (tt only): the model's fit at the band-search placement, three whole-top runs | | 2,349 + 4,582 = 6,931 s | | | |
| loop: model fit and settle, tank deck and probe, whole deck | 14 min | 221 + 155 + 362 = 738 s | 221 + 149 + 342 = 712 s | 219 + 156 + 743 = 1,118 s | yes at ff, 1.3 times |
| step: model fit and settle, tank deck and probe, whole deck | 12 min | 228 + 202 + 384 = 814 s | stopped, no figure | 264 + 288 + 323 = 875 s | yes, 1.1 to 1.2 times |
| budget | 8 min | 460 s | 463 s | 466 s | no |
| faults: model bench with the varactor fault | | 3,900 s | 1,737 s | 1,388 s | |
| sampler (20 samples at tt), vdac (20 samples at tt), sampler_timing, buf, cover, pulling, logic, bringup | 10 min | deck benches that print no CPU figure, each under 2 minutes of wall time in this run; logic and bringup run at tt alone | | | not measured here |

The wall time is set by three waits. The lock bench runs its corner and both temperature ends at once, 14 minutes a corner. The model bench first runs each temperature's bands over the curve codes on its own sweep, then every per-pulse case at once, each a walk followed by its 32-pulse locked tank deck, with the corner's locked tank deck beside them, and then up to 10 ramps and loss steps at once: 24 minutes a corner beside the other benches. The locked bench is the last to start, 29 minutes into the benches, since signoff starts benches in the order of their first rows; it reruns the model's fit at the band-search placement and starts each whole-top run as soon as its temperature's map is fitted, and its three 44-pulse whole-top runs, about 1,500 CPU s each, end the benches 36 minutes after it starts. The varactor fault then reruns the model bench at every corner, two at once (doc/notes/ci-time-drift-benches.md).

The osc bench runs the divider chain near 6.0 GHz at 125 °C at 1.14, 1.20 and 1.26 V (row divider_hot): at each supply a DAC transfer, two operating points, a 5 ns settling run and a 29 ns run of the divider chain, about 190 s a corner in all. The lock bench reads the gated detector: four transient runs at each temperature, a gated and a fired run at −1.5 and +1.5 MHz of detuning, about 14,300 time points each, since the gated step's slope and zero at each temperature need two detunings, and each needs its own fired run to cancel the lock's settling (doc/notes/lock-gated-settling.md). The step bench at ss stops at the model's start, because the model's relock there does not shrink at every pulse, so it gives no time constant.

The model bench runs per-pulse decks at both temperature ends as well as at the corner, and at tt also at the band-search placement at −40, 27 and 125 °C, each followed by a tank deck locked at the middle of its lock range (about 330 s each), so that its drift ramps read the front ends' held curves at the lock point; it runs six ramps at tt and four at ss and ff and four loss steps, and the varactor fault reruns it at every corner. CPU seconds rise by up to a third when the machine is loaded: the same model bench took 3,762 s at tt in the run of 9329bd2 and 4,914 s in that of f36b4ca.

Added up, the command benches and the model fault took about 590 CPU minutes for the three corners, against the plan's 200 for the benches alone; the model bench with its fault is 254 of them, the locked bench 116 and the lock bench 97. On 8 cores this is 100 minutes of wall time, inside CI's 120. A 2-core machine would need well over CI's limit, about 295 minutes at the same rate: the project is over its CPU budget. The places to save are the locked tank decks and the locked bench's whole-top runs, the lock bench's gated runs, and the corner's per-pulse map, which the model, loop, step and budget benches each run again at every corner.

The gated detector that is kept aside (doc/notes/gated-detector-kept-aside.md) would add about 940 s a corner to the model bench and about 500 s a corner to the loop bench.
