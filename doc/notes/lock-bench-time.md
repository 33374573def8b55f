# Lock bench over its CPU target

The lock bench measures the per-pulse map at the corner with 13 pulses, and at each temperature end the corner does not sit at with 8 pulses, at 100 time steps a 6 GHz cycle. Each map comes from a pulsed deck and a quiet deck of the same tank that starts the same way, since the free-running tank drifts by about 1 MHz over its first 50 ns as its tail settles, which is 0.02 rad a pulse, and only a second tank started from the same state cancels it. The target is 8 CPU minutes a corner.

## Before

In the clean-clone run, with every bench of the three corners sharing 8 cores, the bench took 2,513 s at tt and 1,789 s at ff. At ss it stopped after 1,075 s, before it printed (lock-wrdata-window.md). The quiet decks ran at 84 to 90 time points a second and the pulsed decks at 52 to 57.

## Attempt 1

Three changes cut the time points by 12 to 13 % and make the quiet deck about 1.7 times as fast, and they leave every printed figure where it was. CPU time fell by 34 % at tt and 36 % at ff.

- The quiet deck and the band probe carry each sampler's input stage (loiva.tank.reduced_subckt at depth 0) in place of the whole sampler, with the comparator's cut nets held at the quiet deck's operating point at that temperature. In the quiet deck both front ends hold and both comparators rest, so the tank sees the same devices. Against the whole quiet deck of the clean-clone run, the 27 °C map's constant moved by 3e-5 rad and the lock range by 1 kHz, and the tank's zero crossing at 50 ns by less than 1 fs. The quiet deck ran at 149 to 186 points a second in the runs below.
- A temperature takes one probe. The quiet deck starts as the probe does, so its own first 2.5 ns give the tank frequency in the chosen band, which the clean-clone run shows equal to the second probe's to the last digit. The quiet deck runs 1.5 % of the map longer than the map needs, so that the band's estimated frequency can't cut it short, and it runs again where it does.
- Each run ends 0.3 ns after its last pulse falls at typical (0.2 ns at ss), where it ran 1.3 reference periods further before. The last pulse only marks the end of the last step.

| Corner | Before, clean-clone run | After, own runs |
|---|---|---|
| tt | 2,513 s, 168,738 points | 1,650 s, 147,496 points |
| ss | stopped after 1,075 s and 72,114 points | 1,282 s, 106,116 points |
| ff | 1,789 s, 120,856 points | 1,152 s, 106,577 points |

The own runs shared the machine with other work, and their pulsed decks ran at 54 to 65 points a second against 52 to 57 in the clean-clone run, so most of the cut is the bench's and not the load's. The figures at tt and ff differ from the clean-clone run's by at most one in the last printed digit, and so do the ss figures at 125 °C against those that the clean-clone run's ss waves give.

## What is left

The pulsed decks now take 71 % of the time (1,166 of 1,650 s at tt). They carry the pulse generator (135 MOSFETs with its cells), both whole samplers (100), the divider and the buffer, which the map needs as they are, and a map can't be shorter than its pulses: the corner's 12 steps of 4.1 ns alone take 518 s at typical. Eight CPU minutes buy about 30,000 points of the pulsed deck at these rates, fewer than the corner's pulsed deck alone (32,000), so the target can't be met with three maps of this deck at 100 steps a cycle.

Fewer pulses at the temperature ends would lose the phase-response zero. The ends fit two harmonics to 7 steps, and where the map has a third harmonic that fit moves the zero by several picoseconds. Fitted on the clean-clone run's waves, the ff map at −40 °C puts the zero at −6.1 ps from its first 7 steps with two harmonics and at +0.4 ps from all 12 with three, and the tt map at 125 °C moves from 0.8 to 2.0 ps when one step is dropped. The ends need more steps rather than fewer before hold_drift can be read to 1 ps (lock-hold-drift.md).

Not tried yet: a sampler whose static trim inverters and ladder the pulsed deck could hold at their operating point (about 8 % of its devices), and a pulse generator with fewer cells.
