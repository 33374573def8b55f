# Model bench over its CPU target

What was seen: the model bench's target is 8 CPU minutes a corner, and at tt it took 910 s. The model runs
themselves (two cold starts with a loss-of-lock step, two cold starts with a 10 ms ramp) took about 170 s.
The rest went on the block decks, whose tank runs took 4 to 8 s each on the loaded machine.

Attempt 1: every band at mid-code and the three bands nearest 24 x fref at five codes, at both temperature
ends, about 60 tank runs. Stopped after 12 minutes in the tank sweep.

Attempt 2: four bands at mid-code with 1 / f^2 fitted over the band code, and the two nearest bands at five
codes, at both ends (28 tank runs), the corner's own settle, and the per-pulse pair (unpulsed and 14 pulses).
910 s at tt.

Not yet tried: three codes a curve, ten pulses in place of fourteen, and the model's own step raised from
the logic clock only where a run has no lock edge to resolve.
