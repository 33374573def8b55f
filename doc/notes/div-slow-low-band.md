# Band-search divider at the slow corner in the lowest band

What was seen: in the osc bench at ss (1.14 V, 125 C, wcs passives), band 15 with the DAC at code 0 (5.16 GHz), div62 gave half periods of 71.8 oscillator cycles after the TSPC enable, where 48 are expected, so the divider row reads one error there. In the same runs band 0 at code 255 (6.24 GHz) counted 96 cycles a period, and so did both frequency ends at tt and ff.

Cause: div2 divides by 3 instead of 2 there. Its output (div3g) has a period of 3.00 oscillator cycles, with a short burst of 0.7 and 2.3 cycles where it settles into that mode, and div12 and div4 then count it correctly (36 and 144 cycles). The tank swing in that band and corner is only 177 mV differential peak, about 90 mV a side, since the oscillator's loop gain there is small (doc/notes/tank-startup.md). div2 was sized and checked with 0.2 V a side, and its input coupling passes about 83 % of the swing, so its input buffer sees about 75 mV a side, and its latches then miss one clock edge in three.

## With the smaller bank

With the bank at 0.65 of its former step, band 15 at ss sits at 5.505 GHz with 235 mV differential peak, the smallest swing of the ss band table (private run blocks_osc_ss, schematic). div2 divides by 2 there. The run still read one error, and it was the bench's count, not the divider.

- div62's edges came at 0.83, 10.16 and 18.80 ns, and the count window closed at 18.74 ns, so the run held one interval between div62 edges where the bench needs two.
- The run before the TSPC run carries div2 as its input stage only, so div2's latches start from their balanced operating point (div-balanced-start.md). At ss in band 15 div2 took 26 oscillator periods, to 4.8 ns, to divide cleanly, with periods of 2.8, 2.9, 1.8 and 3.2 cycles before that, and every later edge of the chain came that much later. From 4.8 ns on it divided by 2 in every period, and the div250 periods read 24.01 and 24.03 cycles.

No band search meets div2 in that state, since div2 runs whenever the oscillator does. The osc bench of commit 464e76f and later lets div2 run for 48 oscillator periods before it enables the TSPC stages.

A first run with that change alone (blocks_osc2_ss and blocks_osc2_tt) read 0 errors at ss and 2 at tt. With the enable low, div12's dynamic nodes had drifted, and its output moved at 2.52, 4.49 and 7.59 ns, before the enable at 8.49 ns. div62's first edge then came 1.24 ns after the enable instead of about 0.3 ns, and its third edge would have come about 0.7 ns after the window closed. Its window also holds one div250 period (24 oscillator periods) for the first edge, so it ends 24 + 96 oscillator periods and 0.8 ns after the enable.

The table gives the divider errors of the osc bench at each corner.

| Run | tt | ss | ff |
|---|---|---|---|
| committed bench (blocks_osc) | 0 | 1 | 0 |
| div2 run-in only (blocks_osc2) | 2 | 0 | |
| div2 run-in and one div250 period for the first edge (blocks_osc3) | 0 | 0 | 0 |

In blocks_osc3 every run read 3 or 4 div250 periods of 23.98 to 24.02 oscillator periods and two div62 intervals at each end of the band range. The TSPC step read 0.018, 0.009 and −0.009 MHz (tt, ss, ff), against 0.174, 0.066 and 0.098 MHz in blocks_osc. The divide-by-3 at 177 mV has not been met again, because no band runs that low any longer. The divider's margin below about 230 mV differential peak is not known.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the osc bench's divider window of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
