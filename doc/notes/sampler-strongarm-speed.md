# Sampler: single-stage StrongARM too slow at 0.6 V input

The first cut was the classic StrongARM turned upside down: a PMOS input pair under a clocked PMOS tail, a cross-coupled PMOS pair sourced from the input drains, a cross-coupled NMOS pair to ground and four NMOS reset switches. With a 2 mV input it took 0.66 to 1.04 ns from the clock edge to q at typical, against a target near 300 ps.

The input common mode of 0.6 V leaves the input pair only about 0.6 V of gate drive, so each side carries 60 to 90 µA. The drain nodes have to rise by a threshold before the cross-coupled PMOS conduct, and both latch nodes then climb together to about 0.5 V, where the latch transistors are barely on and the only current they get is what the input pair lets through. Regeneration from that point took 200 to 300 ps. Wider latch devices did not help, and a wider input pair helped a little at the cost of kickback.

The cell is now a double-tail comparator. The PMOS first stage integrates onto two drain nodes, and a separate NMOS latch, preset high by two PMOS whose gates are those drain nodes, draws its own current from the inverted clock. With the sizes that the offset needed (see sampler-latch-early.md) the delay at 2 mV is 451 ps at typical, 657 ps at ss and 314 ps at ff, still above the 300 ps target at typical and ss.
