# Injector in slices and the strength trim on the lock bench

The switch's overdrive is vdd − Vcm − Vth, so the injection strength spreads 3 to 4 times over corners, and the push at the middle of the lock range grew with it (0.168 rad at ff on the whole injector). The injector is now four equal slices, each a quarter of the 130 µm switch and of its two dummies, with its own gate node, its own stop gate and driver in the pulse generator, and its own enable (inj_s0..inj_s3, through kit buffers in loiva_top, all on by default in every deck). A slice that is off holds its stop node high, so its pull-up stays off, its pulse stays low and its dummies' gate stays high, as the whole injector's are when it is held off. The enables are static, so an AND cell joins each to inj_en outside the timed path.

The sequencer drops slices from four while the lock range up + down that CENTRE measures is above 18 MHz and more than one slice is on. The lock bench applies that rule at the corner's temperature: it maps every slice, predicts the count from that map (the range in proportion to the slice count), maps the predicted count, and goes on while the rule stops at a count it has not mapped (loiva/lock.py next_slices). It then maps both temperature ends at the count that the trim left and reports everything there, with inj_slices, the push at the corner and at both ends, and the range at full strength.

## All four slices against the whole injector

At tt on the lock bench with every slice on, against the committed injector (build/run_xlock_tt in /work/main, the same bench):

| | Whole injector | Four slices, all on |
|---|---|---|
| range up / down | +12.004 / −9.122 MHz | +12.155 / −9.117 MHz |
| push | +0.0362 rad | +0.0382 rad |
| quiet tank in band 6 | 5.9898 GHz | 5.9816 GHz |
| pulse | 36.4 ps | 36.9 ps |

(build/run_inj_lock_tt, the first map of its trim.) The range moved by 1.3 % up and 0.1 % down, the push by 0.002 rad. Hand runs of pulsegen_timing.sp, against the same bench on the committed circuits, gave a 36.9 ps pulse against 36.4, a peak of 0.895 V against 0.897, and pulse_b 18.7 ps after the pulse against 17.7; hand runs of inj_lock.sp gave a phase step of 0.26859 rad against 0.26861.

The model gives four separate devices more gate capacitance than one device of as many fingers: at 6 GHz an 8 µm, 2-finger dummy slice carried 68.6 fF in four against 63.8 fF for the 32 µm, 8-finger dummy, with the same diffusion. Slices of 2 µm fingers (65.4 fF) and seven-finger switch slices (2 % less on-conductance than the 25 fingers) keep the injector's load within about 4 fF of the whole one's, which still runs the tank about 8 MHz lower (inj_lock.sp 5.9947 GHz against 6.0029; the lock bench's quiet tank 5.9816 against 5.9898).

## First runs: the trim with the front ends holding in the reference

| Corner | Full strength | Slices left | Range up / down | Push | Push at −40 / 125 °C |
|---|---|---|---|---|---|
| tt | 21.27 MHz, +0.0382 rad | 3 | +9.096 / −6.700 MHz | +0.0301 rad | +0.0361 / +0.0481 rad |
| ss | 11.53 MHz, −0.0150 rad | 4 | +5.168 / −6.363 MHz | −0.0150 rad | +0.0062 / −0.0150 rad |
| ff | 36.39 MHz, +0.1801 rad | 1 | +7.145 / −2.215 MHz | +0.0620 rad | +0.0620 / +0.0554 rad |

(build/run_inj_lock_tt, _ss and _ff.) The push missed at tt by 0.0001 rad and at ff by a factor of 2, and lock_down missed at ff. At ff the push fell only from 0.144 to 0.069 in the map's constant when three of four slices went, so about 0.045 rad of it did not follow the strength.

## Why the push stayed

Attempt 1, the bench's reference. The quiet deck held both front ends, while in every pulsed deck they toggle at every reference period, and in the product they toggle in every state after BIAS. The pulsed tank therefore lost phase against the quiet one at every period from the front ends' load alone, which the map read as push (inj-phase-push.md measured 0.030 rad of it at tt on the whole injector). The same pulsed runs against a reference with the pulse generator running and every slice off, so that only the injection differs:

| Run | Against front ends holding | Against front ends toggling |
|---|---|---|
| tt, 3 slices | +9.096 / −6.700 MHz, +0.0301 rad | +8.592 / −7.103 MHz, +0.0187 rad |
| ff, 1 slice | +7.145 / −2.215 MHz, +0.0620 rad | +5.347 / −3.989 MHz, +0.0171 rad |

(hand runs of the bench's own decks from build/run_inj_lock_tt and build/run_inj_lock_ff, the reference with inj_s0..inj_s3 low.) The front ends' load was 0.011 rad of the push at tt and 0.045 rad at ff, a detuning of the bench's reference and not a phase that a pulse takes in the product; the front ends' own 250 MHz share has its separate budget (≤ −50 dBc, osc bench). The bench's quiet reference is now the pulsed deck with every slice off, and it needs a probe in the chosen band first, so that both decks share one reference period.

Attempt 2, the count at ff. The rule left one slice at ff because two slices were predicted at 18.37 MHz, 0.37 MHz above the window's top, less than one DAC code (about 0.76 MHz). Two slices mapped by hand on the same decks gave 19.61 MHz in all against the toggling reference (18.71 against the holding one), so the rule does stop at one; with two, the push would be +0.0443 rad (+11.570 / −8.043 MHz).

Attempt 3, the slice step at ff. With the toggling reference the push follows the strength at ff (0.097 rad in the map's constant at four slices, 0.021 at one), and it follows the range: 0.017 rad for 9.3 MHz in all at one slice, 0.044 rad for 19.6 MHz at two, so 0.03 rad allows about 13 MHz in all at ff, against 0.019 rad for 15.7 MHz at tt. One slice gives 9.3 MHz with 3.99 MHz down, below the 4 MHz row and the plan's 6 MHz each way; two give 19.6 MHz with 0.044 rad. Halving from two slices to one is a step of 2 where the window spans 1.5, so four equal slices cannot land in the window at ff, and a finer last step (a fifth slice of half the size, or slices weighted 1, 1, 2 and 4 eighths) would have to land between 12 and about 13 MHz to meet both. At ff the push for a given range is about twice tt's, so the margin needs a lower push per unit of strength as well; neither is built.

## Runs with the toggling reference

| Figure | tt | ss | ff |
|---|---|---|---|
| range at four slices | 21.19 MHz | 10.95 MHz | 36.54 MHz |
| push at four slices | +0.0267 rad | −0.0011 rad | +0.1358 rad |
| slices left (inj_slices) | 3, inside the window | 4, below it | 1, below it |
| range up / down at that count | +8.592 / −7.103 MHz | +5.430 / −5.518 MHz | +5.347 / −3.989 MHz, lock_down missed |
| push at the corner (row push) | +0.0187 rad | −0.0011 rad | +0.0171 rad |
| push at −40 / 125 °C | +0.0176 / +0.0453 rad | +0.0082 / −0.0011 rad | +0.0171 / +0.0421 rad |
| hold_drift | 5.15 ps | 0.00 ps | 1.99 ps |
| hold_skew (largest of the three temperatures) | 164.1 mV | 162.2 mV | 34.9 mV |
| detector_wrong | 1 | 0 | 0 |
| detector_zero_end | 0.3033 (hot) | 0.1456 (cold) | 0.0648 (hot) |
| cpu_s | 1,324 | 798 | 1,009 |

(build/run_inj_lock2_tt, _ss and _ff, each alone at -j 1, three at once on the machine.) The push row is met at every corner at the corner's temperature. The strength rises with temperature at this overdrive (at tt 15.7 MHz in all at 27 °C and 18.8 at 125 °C with three slices; at ff 9.3 at −40 °C and 13.4 at 125 °C with one), so a count trimmed at start-up leaves 0.045 rad at 125 °C at tt and 0.042 at ff. The sequencer trims once, in CENTRE; a re-trim on a temperature change, or a window centred lower, would keep the hot end inside 0.03 rad, and neither is built. lock_down misses at ff by 0.011 MHz with one slice (attempt 3). hold_drift, hold_skew and detector_wrong stand as before: the centre front end holds 2 to 9 ps before the phase-response zero, which the hold's time trim is to follow.

## CPU

The trim adds one map at the corner where the count drops (tt, ff) and none where it stays (ss), and a toggling reference costs as much as a pulsed deck. Against the same bench with the front ends holding in the reference, which is the committed bench plus the trim's maps (build/run_inj_lock_*: 977, 567 and 797 s at tt, ss and ff), the toggling reference adds 347, 231 and 212 s. Without the trim's extra map and with the holding reference, the runs would have taken about 729, 567 and 547 s, so the trim costs 1.34 and 1.46 times that at tt and ff, 1.0 at ss, and the trim with the toggling reference 1.82, 1.41 and 1.84 times. The three runs shared the machine with each other and with hand runs.
