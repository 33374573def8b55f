# Slow settling of the tank loads

What was seen: in a run of the osc bench at typical that started from the table's settled state in band 15, the tank frequency fell from 5313.5 MHz to 5302.0 MHz over about 10 ns, with a time constant of 3 to 4 ns, although nothing in the run changed for the first 8 ns. The same bench first read a TSPC enable step of −9.6 MHz, which was this drift. At ff the band-15 reading of the band table lay 16.6 MHz above the value that the same case reached after 8 ns.

Cause: several load nodes behind coupling capacitors sit at a DC level that the tank swing itself sets. The sampler front ends' coupling nodes (50 kOhm bias, about 55 fF) moved by about 0.3 V between two snapshots, and the input bias nodes of div2 and of the output buffer by about 5 mV. Their level follows the oscillation amplitude, which changes with band, code and temperature, so every short run inherits part of the previous case's level, and the loads' capacitance on the tank lags with it.

What the bench does about it: the first run of each temperature settles for 10 ns (5 ns at a further temperature), runs within a band step up in code, where the amplitude rises and settles faster. The TSPC run reads its step where the stages turn off again, 26 to 31 ns after its restart since div2 runs in first (div-slow-low-band.md). The bands' end frequencies of a short run can still lie a few MHz from their fully settled values, which moves the absolute band edges but cancels largely from spans, steps and drift, and the tuning curves, read along one upward chain, keep their slope. A faster settling of the sampler's coupling nodes would remove most of this.

## Front-end run

The front-end run starts from the tuning curve's state at its case, idles to 8.2 ns and toggles both front ends from then on, and both of its figures are read before the loads have settled. At ff the tank ran at 6,015.9 MHz over the run's first 2 ns and at 6,002.9 MHz over the idle window, and it reached about 5,999.6 MHz only while the front ends toggled, so the shift of −2.9 MHz is mostly the restart's drift.

Attempt 1: the run started from the kicked operating point of its case, which settles the idle tank within about 0.2 MHz by 8 ns, and idled to 12.2 ns. At ff, in a separate run, this read a shift of +0.02 MHz and a sideband of −60.8 dBc, and the same deck with every load whole read −0.11 MHz and −64.6 dBc. At typical, however, the toggling itself moved the tank by 1 to 3.5 MHz, more at each reference period, through the 12 ns that the run reads, so that the bench read a shift of +1.36 MHz and a sideband of −52.6 dBc against −1.56 MHz and −58.8 dBc from the curve's state. The toggling sets its own level on the coupling nodes, which takes longer than three reference periods to settle. The bench keeps the start from the curve's state, and a settled reading needs a longer toggling run.

## Front-end run with a settled idle and a walking phase

A hand run of the osc bench's front-end deck at typical (band 8, code 128, schematic) from the tuning curve's state, idle for 30 ns and then toggling at 4 ns for 40 ns, showed two more effects.

- Idle, the tank fell from 5999.9 MHz over the first 4 ns to 5987.0 MHz by 25 ns, with a time constant of about 5 ns. The committed bench read its idle frequency from 4.2 to 8.2 ns, 4.5 MHz above the settled value.
- Toggling at 4 ns, the tank's frequency over each reference period moved between 5986.8 and 5988.6 MHz with the 13 MHz beat between the tank and 24 times 250 MHz. The front ends' edges pull the free-running tank by an amount that depends on where in the tank cycle they fall, and three periods read only one part of that beat.

Toggling at a period of (24 + 5/12) tank cycles moves the edges 5/12 of a cycle on at each period, so 12 periods visit 12 evenly spaced phases and their mean holds the load's mean effect alone. In the same hand deck, toggling from 28 ns at that period read +0.704, +0.728 and +0.716 MHz against the settled idle tank, with 2, 3 and 4 periods skipped before the 12, and a sideband of −53.8 to −54.7 dBc.

A restart in the same case from its own settled state lifts the tank by about 4 MHz, which dies away with a time constant of about 1.8 ns. In blocks_osc2_ss the toggling run read 6001.0, 5999.3, 5998.3 and 5997.7 MHz over its first four nanoseconds, against 5996.93 MHz at the end of the idle run it started from. That run read the shift against its own first 4 ns and gave −1.11 MHz at ss and −2.36 MHz at typical (blocks_osc2_tt), where the settled idle gives +1.03 and +0.64 MHz.

The osc bench of commit 464e76f and later idles the case for 36 ns from the tuning curve's state and reads the settled frequency over its last reference period. A second run starts from that state, idles 4.2 ns while the restart dies away, and toggles at the walking period. The shift is the mean over 12 periods after 3 skipped ones, against the settled idle frequency, and the sideband is read over the same 12 periods. The bench also prints the idle run's change over its last two reference periods (frontend_idle_drift_mhz) and the restart's lift (frontend_restart_mhz).

| Run | tt | ss | ff |
|---|---|---|---|
| committed bench, shift (blocks_osc) | −3.60 MHz | −0.55 MHz | −5.69 MHz |
| committed bench, sideband | −58.7 dBc | −53.0 dBc | −58.1 dBc |
| settled idle and walking phase, shift (blocks_osc3) | +0.80 MHz | +1.13 MHz | +0.70 MHz |
| settled idle and walking phase, sideband | −53.8 dBc | −51.4 dBc | −57.9 dBc |

In blocks_osc3 the idle run changed by −0.022, −0.016 and −0.005 MHz over its last reference period (tt, ss, ff), and the restart lifted the tank by 3.0, 2.2 and 3.3 MHz. The typical shift agrees within 0.1 MHz with the hand run, which had no restart.

So the front ends' toggling does raise the free-running frequency by 0.7 to 1.1 MHz, and frontend_shift misses at every corner by that much, not by the restart's drift. Two hand runs of blocks_osc3_tt's idle deck from its start state, one with both front ends holding and one with both tracking throughout, settled 1.16 MHz apart at 36 ns (5986.88 and 5988.04 MHz). The front ends track for 2.6 ns of each 4.08 ns period, and 0.64 of 1.16 MHz is 0.74 MHz, close to the bench's +0.80 MHz. So the shift is a static difference: the front ends load the tank less while they track than while they hold. The dummy load of sampler-dummy-load.md was balanced in band 7 with vtune at 0.6 V under the bank of that time, and it no longer balances the two states at this tank's swing and common mode. The sideband stays below −50 dBc at every corner, with 1.4 dB to spare at ss.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the osc bench's front-end run of this note, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
