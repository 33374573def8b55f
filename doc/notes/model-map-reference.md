# Per-pulse map against the wrong reference

What was seen: the model bench's first per-pulse map at tt gave a lock range of +25.6 / -0.03 MHz, with a
constant term of 0.31 rad in the fitted correction.

Cause: the unpulsed reference was the tank's free-running frequency from the tank sweep, in which both
sampler front ends sit still. In the pulsed deck they toggle at every reference edge, and the tank between
pulses ran about 12 MHz slower, of which the front ends are a part and the pulses' own after-effect
(amplitude and common mode recovering over about 1.5 ns) the rest. Any error in the reference frequency
adds 2 pi df T to every pulse's correction, 0.025 rad a MHz at 4 ns.

Fix: the bench runs the same deck with the injector held off over two reference periods and takes the
reference frequency from it, so the map holds every effect of the pulse and nothing of the front ends.
The front ends' shift of the tank (-4.2 MHz at tt) joins the model's tank table, since they toggle in
every state after bias. At tt the map then gives +24.0 / -3.8 MHz.
