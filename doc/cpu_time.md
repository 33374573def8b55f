# CPU time of the closed loop

The closed-loop runs use trapezoidal integration with a maximum step of 1/200 of a 6 GHz cycle (0.83 ps) in every transient, code search included, so that the simulated oscillator frequency does not jump when the step changes. Each ngspice run is one thread. The figures below are ngspice's own accepted time points and analysis seconds (rusage), from the loop bench run by `signoff sim signoff/loiva.toml loop` at each corner on this machine.

| Corner | Loop run, time points | Loop run, CPU s | Code search and probe, time points | Code search and probe, CPU s |
|---|---|---|---|---|
| tt | 112,497 | 2,187 | 38,887 | 796 |
| ss | 112,392 | 2,170 | 38,889 | 781 |
| ff | 112,570 | 2,148 | 34,639 | 748 |

These come from the CI run of `signoff run signoff/loiva.toml` on a clean clone, with the three corners running together on 8 cores. An earlier run of the same bench on a lighter machine load took 1,646 to 1,671 s for the loop run.

The whole top level holds about 500 MOSFETs, and ngspice takes about 3 Newton iterations and 15 ms a time point, which is about 50 to 68 time points a second, depending on the machine's load. The plan assumed 1,000 a second. At the measured rate, the plan's 0.4 µs of settling at 200 steps a cycle (0.53 M time points) would take about 2.2 hours a corner, and even at 50 steps a cycle (0.17 M) about 41 minutes, which also detunes the oscillator when the step changes.

The loop bench therefore settles for 50 ns after the first pulse and then reads 10 reference cycles, about 93 ns in all. From a 60 degree start the phase settles within about five pulses at tt and ff, so the settled window is well clear of the start. At ss the oscillator does not lock (doc/notes/loop-spur.md). A corner takes about 50 minutes in all, over the 30 minutes that the specification allows a single closed-loop run. The split into a settling run on the behavioural oscillator and ten reference cycles on transistors comes with the behavioural model.

The CI run starts the three corners of the loop bench together. On 8 cores the whole CI run takes about 55 minutes of wall time. On 2 cores two corners run at a time, which is about 105 minutes, close to CI's 120-minute limit, so the split run is needed before the project moves to a smaller machine.
