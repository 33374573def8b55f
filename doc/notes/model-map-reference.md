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

## Drift after the restart

What was seen: in the fit at 27 C alone at tt (run fit_fitreduced_tt_1, band 8 code 128, schematic with the
tank loads as their input stages), the unpulsed run read 5,989.46 MHz. Read in 1 ns windows the same run fell
from 5,998.7 to 5,986.7 MHz over its 9 ns, and the model bench's run at tt fell from 5,992.3 to 5,985.4 MHz. The
first pulse of the pulsed run came 0.5 ns after the restart, and its point lay 0.10 rad off the fitted map. The
map read +15.54 / -6.40 MHz, and the same points against 5,987.0 MHz read +13.04 / -8.88 MHz.

Cause: the loads' coupling nodes settle over a few ns after each restart (tank-load-settling.md), and the
reference frequency was averaged over that drift while most pulses came after it.

Fix (commit 2928389 on main): each pulsed run toggles the front ends for three reference periods with the pulse generator's inj_en
low, reads the tank's frequency over the last two of them, and pulses from the fourth edge on. The short
unpulsed run remains, read from its second period on, to set the first walk's period. In the same case the map
then read +11.97 / -8.43 MHz (run fit_fitreduced_tt), against +11.06 / -9.91 MHz in the lock bench. Each pulsed
run is 12 ns longer, about 30 s of CPU at tt.

The tank's shift that the fit adds to the table is the quiet tank against the case's reading in the table or in
the corner's own sweep. That reading comes from a 1.2 ns run, which lies several MHz above the settled tank, so
the shift printed as front_end_shift_mhz (-14.5 MHz at tt, -8.3 at ss, -18.2 at ff in these runs) holds that
restart offset as well as the front ends' load, and it is no measure of the front ends alone.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the quiet-window reference of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
