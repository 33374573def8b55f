# Model run time

What was seen: a 1 ms model run took 43 s and 534,000 time points, and a 10 ms ramp needed 2.6 GB of
memory before it was stopped.

Cause: every dac_bridge edge sets two breakpoints, after each of which ngspice restarts with a step of a
tenth of the last one. The sigma-delta moves the DAC bits at every clock, so each 16 ns clock cost about
six time points. The memory went on saving every node of the deck at every point.

Fix: the DAC bits reach the analog side through d_to_real and real_to_v, which set no breakpoints, the
sampler decisions are not bridged back unless asked for, and a run saves only the vectors it writes or
measures. The phase model has no carrier, so the bench steps at the logic's 16 ns clock, at which the
cold start went through the same states and codes as at 4 and 8 ns.
