# Held voltage against the model's, in one frame

What failed: in a loop bench run at tt (smoke_loop_tt: schematic for the transistor part, model for the start; the circuits of 8c19307, with the model's samplers on the first harmonic of the measured holds, before c053fc6), held_error read 87.9 mV against the 10 mV row. The centre sampler held +41.70, +46.97 and +46.47 mV at its three decisions, and the model predicted −40.93 mV.

Cause: the two figures were in opposite frames. The centre sampler's input is outn − outp as wired in loiva_top, so its hold_p − hold_n is in that frame. The model's held_centre is A sin(θ + φ) in the frame of outp − outn, without the front end's held offset, and its centre comparator decides on −held_centre + centre_offset − trim_step · trim (loiva/model.py). The bench compared held_centre with hold_p − hold_n directly, so the figure was the sum of the two magnitudes. Earlier runs made the same comparison (loop-decision-sign.md, loop-deck-offset.md), so their held_error figures are sums or differences of the two magnitudes depending on the signs, not errors.

Fix: the bench turns the model's value into the sampler's frame before the comparison: −held_centre + centre_offset at the bench's temperature (loiva/start.py transistor_held, commit 8f88ae4). In smoke_loop_tt this is −(−40.93) − 2.66 = +38.27 mV, which puts the three held voltages 3.4, 8.7 and 8.2 mV above the model's: held_error would read 8.7 mV there. The bench now also prints the model's comparator input at the start (the held voltage less the trim's threshold), so that the margin that each decision has on the model is visible beside the transistor run's decisions.

In run_loop at tt (the same circuits, the model's holds from the third harmonic at the lock point, c053fc6) the model gives +52.74 mV in the sampler's frame, the three decisions held +41.65, +46.91 and +46.41 mV, and held_error read 11.09 mV (loop-held-error.md).
