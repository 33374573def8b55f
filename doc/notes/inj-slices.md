# Injector in binary-weighted slices and the strength trim on the lock bench

The switch's overdrive is vdd − Vcm − Vth, so the injection strength spreads 3 to 4 times over corners, and the push at the middle of the lock range grows with it. The injector is four slices of 1, 1, 2 and 4 eighths of the 130 µm switch and of its two 32 µm dummies, each with its own gate node, its own stop gate and last stage in the pulse generator, and its own enable (inj_s0..inj_s3 on loiva_top, through kit buffers). The strength k, in eighths, is 1 + s1 + 2 s2 + 4 s3: inj_s0 is on whenever the injector is, and {inj_s3, inj_s2, inj_s1} = k − 1. Every deck presets all four on (k = 8). A slice that is off holds its stop node high, so its pull-up stays off, its pulse stays low and its dummies' gate stays high, as the whole injector's are when it is held off.

The lock bench applies the sequencer's trim at the corner's temperature with a window of 12 to 18 MHz (loiva/lock.py trim_strength): it maps full strength, predicts k as the largest k in 1 to 8 with k × R8 ≤ 8 × 18 MHz, maps k if it is below 8, and steps down an eighth while the range is above 18 MHz and k > 1. A range below 12 MHz at full strength is narrow and kept. It then maps both temperature ends at that k and reports everything there, with inj_strength, the push at the corner and at both ends, and the range at full strength.

## Sizes

Hand decks in build/inj_check (the injector alone, tank nodes at 0.45 V):

- Switch slices of 16.25 µm (3 fingers), 16.25 µm (3), 32.5 µm (7) and 65 µm (13): an odd finger count puts the same diffusion on both tank nodes. With the gate at vdd and 10 mV across, they conduct 7.54, 7.54, 14.70 and 29.77 mS at tt (1 : 1 : 1.95 : 3.95), 59.56 mS in all against 59.93 for the whole switch.
- Dummies of 4, 4, 8 and 16 µm a side, all 2 µm fingers, each with its share of the whole dummy's diffusion.
- The injector held off loads the tank with 71.90 fF at 6 GHz against 69.58 for the whole injector (+2.3 fF; the four equal slices gave 71.72), and +2.3 fF at ss and ff as well.
- Last stages: each is its slice's share of the whole driver. With the driver pair scaled to exactly an eighth, the eighth slices' pulse peaked at 0.880 V against 0.897 V for the whole and 0.897 V for the half slice (hand runs of benches/pulsegen_timing.sp at tt with a measure on every slice, build/hand_bin), and its complement lagged 2.5 ps more. The eighths' pair is 24.2 µm (5 % above an eighth) and the quarter's 47.3 µm (2 % above), which puts the peaks at 0.896, 0.900 and 0.895 V for slices 0, 2 and 3 against 0.897 V for the whole. Their widths at half swing are 38.7, 37.7 and 36.3 ps against 36.4 ps, and pulse_b falls 19.7, 18.5 and 18.0 ps after the pulse rises, against 17.7 ps. At ff, −40 °C, the same decks give 30.0, 29.3 and 28.2 ps against 28.2 ps, and lags of 14.2, 13.5 and 13.1 ps against 12.9 ps.

## Every slice on against the whole injector

At tt on the lock bench's decks, with the reference of inj-reference-gates.md for both. The whole injector is from hand runs of the bench's decks on the committed circuits with the reference period from its own tank (build/inj_whole_tt, whole2_pulsed and whole2_ref); the slices are the bench's full-strength map (build/run_inj2_lock_tt).

| | Whole injector | Four slices, all on |
|---|---|---|
| range up / down | +11.764 / −9.277 MHz | +11.929 / −9.476 MHz |
| range in all | 21.04 MHz | 21.40 MHz (+1.7 %) |
| push | +0.0313 rad | +0.0308 rad |
| quiet tank | 5.9911 GHz | 5.9820 GHz |
| pulse, slice 0's where sliced | 36.4 ps | 38.8 ps |

The range moved by 1.4 % up and 2.1 % down, the push by 0.0005 rad. The slices' extra 2.3 fF runs the tank 9.1 MHz lower, as the four equal slices did (8 MHz).

## Runs

build/run_inj2_lock_tt, _ss and _ff, each at -j 1, three at once on a machine that other work shared. The extracted core, as every lock run.

| Figure | tt | ss | ff |
|---|---|---|---|
| range at full strength | 21.41 MHz | 11.26 MHz | 37.69 MHz |
| push at full strength | +0.0308 rad | +0.0018 rad | +0.1457 rad |
| maps of the trim | 8, 6 | 8 | 8, 3 |
| inj_strength (k) | 6, inside the window | 8, below it (narrow) | 3, inside the window |
| range up / down at k | +8.743 / −7.020 MHz | +5.699 / −5.557 MHz | +9.105 / −4.977 MHz |
| push at the corner (row push) | +0.0217 rad | +0.0018 rad | +0.0519 rad, missed |
| push at −40 / 125 °C | +0.0198 / +0.0505 rad | +0.0090 / +0.0018 rad | +0.0519 / +0.0786 rad |
| hold_drift | 5.41 ps | 0.22 ps | 5.14 ps |
| hold_skew (largest of the temperatures) | 173.9 mV | 162.8 mV | 38.4 mV |
| detector_wrong | 1 | 0 | 1 |
| detector_zero_end | 0.3185 (hot) | 0.1559 (cold) | 0.3401 (hot) |
| cpu_s | 1,811 | 1,123 | 1,462 |

The rule landed inside the window at tt and ff in one step, from the prediction alone (tt 15.76 MHz at 6 eighths against 16.05 by proportion, ff 14.08 at 3 against 14.13). lock_up and lock_down are met at every corner, lock_down at ff by 0.98 MHz. The push row is met at tt and ss and missed at ff. The strength rises with temperature at this overdrive, so a k trimmed at the corner's temperature leaves 0.0505 rad at 125 °C at tt and 0.0786 at ff (19.1 and 20.7 MHz in all there); the sequencer trims once, in CENTRE. hold_drift, hold_skew, detector_wrong and detector_zero_end stand as before the slices: the centre front end holds up to 10 ps from the phase-response zero (skew_ps −9.8 to +2.1), which the hold's time trim is to follow.

## The push at ff

At ff the push on the bench follows the range nearly in proportion: 0.0039 rad a MHz at full strength and 0.0037 at 3 eighths.

What was tried and what it gave, all at ff, −40 °C, on the bench's own pulsed runs (build/run_inj2_lock_ff) and hand runs of its decks (build/ref_check2_ff), the maps fitted as the bench fits them:

| Strength | Against the bench's reference | Against the pulse generator running, every slice off |
|---|---|---|
| 8 eighths | +24.640 / −13.049 MHz, +0.1457 rad | +24.362 / −13.462 MHz, +0.1370 rad |
| 3 eighths (the trim's) | +9.105 / −4.977 MHz, +0.0519 rad | +8.786 / −5.643 MHz, +0.0395 rad |
| 2 eighths (hand run) | +6.034 / −3.754 MHz, +0.0287 rad | +5.884 / −4.272 MHz, +0.0203 rad |

- The reference. At ff the bench's reference is not as close to the running pulse generator as at tt (inj-reference-gates.md): it reads 0.009 to 0.012 rad more push, and its fits leave 0.0029 rad of residual at 3 and 2 eighths against 0.0009 and 0.0007. The bench's push at ff is therefore high by about 0.01 rad; the figures in the table of runs are the bench's.
- The slices' timing. At ff, −40 °C, the complements of slices 0 and 2 lag the half slice's by 1.1 and 0.4 ps, 0.6 ps weighted by strength at 3 eighths; at the design review's 0.0086 rad a ps (V1) that is about 0.005 rad.
- Two eighths. Against the running pulse generator, 2 eighths meet the push (0.0203 rad) and lock_down (4.27 MHz) with 10.16 MHz in all, below the window; against the bench's reference lock_down is 3.75 MHz, missed. 3 eighths give 0.0395 rad against the running pulse generator, still above 0.03.

So at ff only 2 eighths can meet the push, at about 10 MHz in all with lock_down within 0.3 MHz of its row either way, which the 12 to 18 MHz window excludes: the rule lands on 2 at ff only with a top of 9.5 to 14.1 MHz (2 × 37.7 ≤ 8 × top < 3 × 37.7). A top of 12 MHz would leave tt at 4 eighths (about 10.7 MHz by proportion). Neither a lower window nor a bench on the running pulse generator was run through the bench. The four equal slices' runs (below) gave 0.017 rad for 9.3 MHz at one quarter and 0.044 for 19.6 MHz at two, against their reference with the pulse generator running, near these figures.

## CPU

Under the same load, the bench's decks cost (build/run_inj2_lock_*, analysis seconds): full-strength maps 317, 334 and 311 s at tt, ss and ff; the trim's second map 443 s at tt and 440 at ff; the reference 237, 273 and 239 s at the corner and 142 to 193 s at an end; an end's 8-pulse map 195 to 299 s. The reference costs 0.54 to 0.82 of a pulsed deck: its whole samplers, and the replayed clocks' 2,700 corners, which are breakpoints and add about a fifth more time points (38,900 against 32,000). Against the committed bench's decks, taking its holding quiet deck at the committed run's 0.19 to 0.31 of a pulsed deck (build/run_xlock_tt in /work/main), these runs would have taken about 1,000, 790 and 780 s as the committed bench, so this bench costs about 1.8, 1.4 and 1.9 times that at tt, ss and ff, the extra map being 0.4 to 0.6 of it at tt and ff. The four equal slices' bench, with a reference running the whole pulse generator, cost 1.82, 1.41 and 1.84 times by a like estimate. The same decks ran 317 and 443 s in one run, so these ratios carry the load's spread. Not tried: a coarser replay (fewer breakpoints), input stages in place of whole samplers in the reference (0.13 MHz off at tt, about 0.003 rad), and a full-strength trial map of 8 pulses where it predicts fewer eighths.

## The earlier cut: four equal slices

The first cut had four equal slices of a quarter each, and the trim dropped one slice at a time. At ff it left one slice (9.3 MHz in all, lock_down 3.99 MHz) because two were predicted at 18.37 MHz, and two gave 19.6 MHz and 0.044 rad; halving from two slices to one is a step of 2 where the window spans 1.5, so four equal slices cannot land in the window at ff. Its runs also showed that a reference with both front ends holding reads their load as push (0.011 rad at tt with three slices and 0.045 rad at ff with one), so its bench ran the pulse generator with every slice off as the reference, at the cost of a second pulsed deck at each temperature.
