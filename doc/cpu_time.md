# CPU time of the benches

Each ngspice run is one thread with trapezoidal integration and one maximum time step for every transient of a bench. The figures below are the CPU seconds that each bench reported from its own runs (rusage), from a clean-clone run of `make test` on commit 48448c3 on an 8-core machine, with every bench of the three corners sharing the cores. That run took 48 minutes of wall time: about 4 minutes to build the logic's libraries, the model, the drawn core and its extraction and the logic's routed layout (the stock flow alone 225 s of wall time), 2 minutes of pytest (383 tests), 1.5 minutes for the drawn core's configuration, 27.5 minutes for the whole design's benches and 12.8 minutes for its planted faults. The target is the plan's budget at the loaded CI rate of 51 time points a second for the whole top level.

| Bench | Target a corner | tt | ss | ff | Over target |
|---|---|---|---|---|---|
| osc | 6 min | 475 s | 404 s | 439 s | yes, 1.1 to 1.3 times |
| lock | 8 min | 666 s | 492 s | 484 s | yes at tt, 1.4 times; about the target at ss and ff |
| model (fit and runs) | 8 min | 361 s | 340 s | 338 s | no |
| loop, model fit and settle | | 228 s | | | |
| loop, tank deck and probe | | 110 s | | | |
| loop, whole deck | | 389 s | 369 s | 406 s | |
| loop in all | 14 min | about 727 s | | | no |
| step in all (fit, tank deck, whole deck) | 12 min | about 524 s | stopped, no figure | about 560 s | no |
| budget | 8 min | 499 s | 496 s | 501 s | yes, about 1.04 times |
| cover (drawn core, extracted) | | 70 s | 70 s | 73 s | |
| vdac (20 samples at tt) | 7.5 min with sampler | 181 s in all | | | no |
| logic, bringup | | 61 s, 34 s | | | |
| flow (stock OpenROAD flow, in make) | | 375 s on 2 threads | | | |
| faults: model bench with the varactor fault | | 390 s | 370 s | 360 s | |
| sampler (20 samples at tt), sampler_timing, buf, pulling | 10 min | deck benches that print no CPU figure; under 2 minutes each in earlier runs | | | not measured here |

The loop rows of ss and ff give only the whole deck's CPU; their fit and tank-deck parts were not added up. The step bench at ss stopped before it printed its CPU, because its relock did not shrink at every pulse. The cover bench fell from about 220 s to about 70 s a corner when the extracted core's fingers were merged (layout/merge_fingers.py), since Magic had written each finger as a device. The lock bench's pulsed decks need about 107,000 to 148,000 time points. The budget bench spends about 120 s on the pulse generator's sensitivity (doc/notes/budget-pulse-cpu.md).

Added up, the benches, the flow and the faults took about 190 CPU minutes for the three corners (the loop's fit at ss and ff and the deck benches estimated), against the plan's 200 for the benches alone. The planted fault on the varactor reruns the model bench at every corner (about 19 CPU minutes). On 8 cores this is 48 minutes of wall time, inside CI's 120. A 2-core machine would need about 95 minutes for the benches and faults and about 6 more for the builds and tests, about 100 minutes in all: inside CI's 120, with little margin for a slower machine.

A later clean-clone run of `bash .ci/run` on commit 24689d9, whose design is that of 48448c3 (the strength trim kept aside), printed the same figures in 61 minutes of wall time on 8 cores; its CPU read 1.1 to 1.5 times the table's (lock 973, 717 and 708 s at tt, ss and ff; budget 599, 595 and 596 s) because hand runs shared the machine. The strength trim in eighths that is kept aside (doc/notes/strength-trim-kept-aside.md) took 1,674, 869 and 1,294 s in the lock bench, in a loaded run on the main tree, about 2 to 2.7 times this table's, mostly for its replaying quiet reference: with it the benches would take about 227 CPU minutes against the plan's 200, about 120 minutes on a 2-core machine with the builds and tests, which is CI's whole time.
