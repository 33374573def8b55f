# Model bench over its CPU target

What was seen: the model bench's target is 8 CPU minutes a corner, and at tt it took 910 s. The model runs
themselves (two cold starts with a loss-of-lock step, two cold starts with a 10 ms ramp) took about 170 s.
The rest went on the block decks, whose tank runs took 4 to 8 s each on the loaded machine.

Attempt 1: every band at mid-code and the three bands nearest 24 x fref at five codes, at both temperature
ends, about 60 tank runs. Stopped after 12 minutes in the tank sweep.

Attempt 2: four bands at mid-code with 1 / f^2 fitted over the band code, and the two nearest bands at five
codes, at both ends (28 tank runs), the corner's own settle, and the per-pulse pair (unpulsed and 14 pulses).
910 s at tt alone, and 1,281 / 1,298 / 1,324 s at tt / ss / ff in the clean-clone run. There the pulsed run
took 590 s (33,600 time points at about 57 a second), the unpulsed run 110 s, each tank table about 190 s,
the corner's settle at tt about 80 s and the model runs about 190 s.

Attempt 3: one band over its five codes at each temperature end in place of two, the other bands taking its
shape (10 tank runs fewer, about 85 s a corner). The second band's curve, from the first one's shape scaled
as f cubed, was within 0.9 MHz of its own runs at -40 C in the clean-clone run. At tt the changed table moved
the per-pulse case from band 4 code 128 to band 5 code 255, where the map's walk stalled and the fit stopped
with a gap of 110 degrees (model-map-walk.md). The bench keeps two curve bands, so its runs and figures are
those of the clean-clone run.

Fewer pulses were studied and not taken. The per-pulse run walks the tank's phase over the half cycle, one
point a reference period, and the fit needs every gap between the points below 45 degrees. On the clean-clone
maps of the three corners, with the front ends' shift of each, the present 133 MHz and 14 pulses leave gaps of
at most 40 / 33 / 38 degrees at tt / ss / ff for every start phase, and 12 pulses do the same. With the map
scaled by 0.8 to 1.2 and the tank 3 MHz either way, 14 pulses leave up to 45 / 36 / 84 degrees and 12 pulses
up to 84 / 40 / 87, and no constant walk from 126 to 240 MHz with 10, 11, 12 or 14 pulses, nor a chirped one
with 10 to 12, keeps every gap below 60 degrees at every corner. Two pulses fewer would save about 80 s a
corner for a map that fails more easily, so the map keeps its 14 pulses. A shorter unpulsed reference moved
the reference frequency by 0.5 to 2.8 MHz, which moves both ends of the lock range by as much.

The reference frequency also moves with the tank deck's history: the same pair of runs started after another
chain of tank runs at tt gave a reference 2.5 MHz higher and a range of +20.1 / -1.6 MHz against
+17.4 / -3.6 MHz (loop-cpu-time.md). Both ends of the measured range are uncertain by that much.

Not yet tried: the tank loads as their input stages in the table and per-pulse decks, which would cut the
time of every tank run. With the buffer and div2 removed, the pulsed deck ran 1.5 times faster (a 3 ns test
at tt), and with the two samplers removed as well 3.5 times faster.
