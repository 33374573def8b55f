# Gated step read on a lock that is still settling

The first version of the lock bench's gated runs read the gated step inside one run. It locked at a detuning for ten pulses, skipped the ninth and compared the centre held voltage at the tenth with the one at the eighth. At tt, 27 °C, it put the zero 1.57 MHz below zero detuning (extracted core, hand run of the bench's decks).

## Cause

The lock had not settled. The quiet tank's frequency rises by about 1.5 MHz over the first 20 ns as its tail settles, so the lock point moves under the pulses, and at the eighth pulse the phase at the pulse still moved by 0.004 to 0.006 rad a pulse. The centre held voltage moved by 2.7 to 3.4 mV a pulse, while the gated step is about 10 mV per MHz. The first pulse, placed at the map's lock point, also landed 0.12 rad from where the lock went.

A longer run would shrink the error only slowly, since the phase closed in by a factor of about 0.7 a pulse.

## Fix

Each detuning now has two runs that start the same way, one with the pulse skipped and one without, and the step is the difference at the same sampling pulse. The skipped pulse would have taken g(θ) of the phase at its lock point, which equals 2π Δf T only in settled lock. The step is therefore plotted against that phase, read as the gated tank's lead over the other tank just before the sampling pulse, rather than against the quiet tank's detuning. With pairs the runs can end at the sixth pulse. At 27 °C the pairs put the zero at −0.18 MHz with the reference set from the probe's frequency, and at −0.24 MHz with it set from the quiet tank's frequency over the gated frame.
