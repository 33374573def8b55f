# osc bench CPU time

What failed: the osc bench takes several times its target of 6 CPU minutes a corner. The target assumed about 780 time points a second, the rate of a deck of the oscillator, coil, bank and varactor alone. The bench's deck also carries every tank load of loiva_top as its whole subcircuit (both samplers, div2, the output buffer with its 100 fF loads, the injector and the bias), and the TSPC stages in its divider runs. At typical on the loaded machine the bare tank ran 640 points a second and the bench's deck 100 to 145, since the load subcircuits hold about five times the tank's MOSFETs.

The bench already keeps its time points low. It runs at 100 steps a 6 GHz cycle with the trapezoidal error taken out, so every frequency costs 720 points. Each run starts from the settled state of the run before it, moved to the new case, so a run needs 0.5 ns to settle instead of the 6 ns of a start-up, and the tuning DAC is replaced by its output voltage for the code, taken at the same corner and temperature from a DC sweep of the real DAC. Its divider runs are the longest, since a div62 period is 16 ns and the first edge after the enable comes from the reset state (doc/notes/div-first-edge.md).

A deck that keeps only the devices of each load that the tank sees would bring the rate near the target, but it would no longer follow the load blocks as they change, so the bench stays generic and its time is recorded against the target.
