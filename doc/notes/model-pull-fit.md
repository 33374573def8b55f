# Model pull fitted to the per-pulse map

What was seen: a continuous Adler pull h(theta) = wL sin 2theta with wL from the lock range settles as
exp(-2K) a reference period, where the pulses settle as 1 - 2K (0.67 against 0.60 at K = 0.2, and 0.45
against 0.20 at K = 0.4). A pull h(theta) fitted alone to the one-period phase change of the map then
moved the lock range by 10 to 20 %, so the model kept lock at a detuning 20 % past the transistors' range.

Cause: with dtheta/dt = dw - h(theta) the lock points need h = g / T and the settling needs a steeper h at
the same phases, and one function can't give both.

Fix: the model is dtheta/dt = r(theta) (dw - g(theta) / T). The pull g / T keeps the lock points and the
range of the map exactly. At a fixed point the map multiplies a small error by 1 - g' and the model by
exp(-r g'), so r = -ln(1 - g') / g', fitted as a series in even harmonics of theta (loiva/fit.py). The
one-period flow then matches the map within 1 % near every lock point at K = 0.2 and within 2 % at K = 0.4
(tests/test_fit.py).
