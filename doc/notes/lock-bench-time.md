# Lock bench over its CPU target

The lock bench measures the per-pulse map at the corner with 13 pulses and at each temperature end the corner does not sit at with 8 pulses, at 100 time steps a 6 GHz cycle, each map from a pulsed deck and a quiet deck of the same tank. At typical on a loaded machine the quiet deck ran 34,950 points in 225 s (155 points a second) and the pulsed deck 34,956 points in 416 s (84 points a second), so the corner's own map alone takes 641 s against the 480 s target, and the whole bench about three times that.

The quiet deck can't be dropped. The free-running tank drifts by 0.9 MHz over its first 50 ns as its tail settles, which is 0.02 rad a pulse, as large as the push being measured, and only a second tank started from the same state cancels it.

The way to the target is a cheaper pulsed deck. The samplers, the divider and the buffer with all their internal nodes cost as much as the tank, while the tank sees only their input devices, and the map may use fewer phases at the temperature ends, where only its zero is needed. Neither has been tried yet.
