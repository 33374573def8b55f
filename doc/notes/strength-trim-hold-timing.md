# The centre hold against the timed pulse with the injector in slices

What failed: with the injector in slices of 1, 1, 2 and 4 eighths (commit 690f51a on main, kept aside by 3f40c43; these runs on the tree of d38038a), the loop bench's model fit at ss put the centre front end's hold at −13.5° of the tank against the tank phase at the pulse centre, against −5.6° with the whole injector (546c979), and at tt −5.0° against +0.2°. decision_sign then missed at ss. The pulses are timed on slice 0's gate node (loiva/lock.py PULSE = "pulse0"), the eighth slice.

Cause: mostly the timed pulse moved, not the hold. From the reference's 50 % crossing at the pulse generator's input, slice 0's pulse centre is 4.6 ps later at ss (3.3 ps at tt) than the whole injector's pulse, while trkc falls 1.05 ps later (0.70 ps at tt). The hold against slice 0's centre is therefore 3.6 ps earlier at ss (7.7° at 6 GHz) and 2.5 ps earlier at tt (5.5°), which is the fit's shift (7.9° and 5.2°). About 1 to 1.5 ps of the move is shared by every edge: the slices' separate devices put more gate capacitance on refn, refd, start_n and stop_n than the whole stages' fingers did. The rest lies in the eighth slices' own stop gate and last stage: slice 0's stop node rises 2.2 ps after slice 3's at ss, and its pulse falls 4.5 ps after slice 3's, so its centre lags slice 3's by 2.9 ps at ss and 2.1 ps at tt.

## Decks

Hand transients written by build/sep_gen.py into build/sep_CORNER_VARIANT/deck.sp. They follow benches/pulsegen_timing.sp: the 250 MHz reference through 50 ohm and the SoC driver (sg13g2_buf_2) into ref, reset released at 1 ns, inj_en and samp_en high, every slice on (8 eighths), the injector on a sine tank of 0.45 V ± 0.2 V at 6 GHz, both front ends (loiva_sampler) on trkc and trkq with dclk, and the wire loads of loiva_top at each commit (0.625, 0.625, 1.25 and 2.5 fF a slice net; 5 fF on pulse and pulse_b for the whole injector; trkc and trkq 5 fF, dclk 10 fF). The whole-injector decks include 546c979's circuits/loiva_pulsegen.sp and circuits/loiva_inj.sp, copied into their folders, in place of the sliced ones. The pulse generator and injector are schematics in the sign-off too, so no layout or extraction was needed. `tran 1p 12n 0 1p`, num_threads=1, no random sources. Every edge is the one in the sampling cycle (the reference rise before the first dclk rise), at vdd/2, and every measure was checked (failed_measures = 0 in all six logs).

- tt: mos_tt, res_typ, cap_typ, 27 °C, 1.2 V (build/sep_tt_slices, build/sep_tt_whole)
- ss: mos_ss, res_wcs, cap_wcs, 125 °C, 1.14 V, as signoff/loiva.limits.toml gives (build/sep_ss_slices, build/sep_ss_whole)
- the slices with xcentren at 18 µm (5 fingers) in place of 22 µm (6), a sensitivity run (build/sep_ss_centre, build/sep_tt_centre)

## Edges after the reference's 50 % rise (ps)

| Edge | ss slices | ss whole | ss moved | tt slices | tt whole | tt moved |
|---|---|---|---|---|---|---|
| refn fall | 129.46 | 128.64 | +0.82 | 95.08 | 94.52 | +0.56 |
| refd rise | 196.89 | 195.83 | +1.06 | 143.48 | 142.77 | +0.71 |
| start_n fall | 226.58 | 225.20 | +1.39 | 165.18 | 164.24 | +0.94 |
| stop_n fall | 240.97 | 239.50 | +1.47 | 175.82 | 174.83 | +0.99 |
| stop0 (stop) rise | 286.92 | 282.99 | +3.93 | 209.08 | 206.32 | +2.76 |
| stop3 rise | 284.73 | | +1.75 | 207.50 | | +1.18 |
| pulse0 rise / fall | 265.48 / 318.71 | 262.44 / 312.49 | +3.04 / +6.22 | 193.36 / 232.07 | 191.27 / 227.66 | +2.09 / +4.41 |
| pulse1 rise / fall | 265.48 / 318.71 | | +3.04 / +6.22 | 193.36 / 232.07 | | +2.09 / +4.41 |
| pulse2 rise / fall | 264.51 / 316.46 | | +2.07 / +3.97 | 192.69 / 230.40 | | +1.42 / +2.74 |
| pulse3 rise / fall | 264.25 / 314.19 | | +1.81 / +1.70 | 192.52 / 228.79 | | +1.24 / +1.13 |
| pulse0 centre (timed) | 292.10 | 287.46 | +4.63 | 212.72 | 209.47 | +3.25 |
| pulse1 centre | 292.10 | | +4.63 | 212.72 | | +3.25 |
| pulse2 centre | 290.49 | | +3.02 | 211.55 | | +2.08 |
| pulse3 centre | 289.22 | | +1.76 | 210.65 | | +1.19 |
| centre_n fall | 255.71 | 254.67 | +1.03 | 186.43 | 185.74 | +0.69 |
| hold_c rise | 282.07 | 281.03 | +1.05 | 204.85 | 204.14 | +0.70 |
| trkc fall | 294.65 | 293.60 | +1.05 | 213.96 | 213.25 | +0.70 |
| trkq fall | 347.86 | 346.79 | +1.07 | 252.63 | 251.92 | +0.71 |
| dclk rise | 600.15 | 599.09 | +1.06 | 429.49 | 428.78 | +0.71 |

"moved" is the sliced edge less the whole injector's (for slices 1 to 3, less the whole injector's pulse). Widths at vdd/2: ss 53.2, 53.2, 52.0 and 50.0 ps against 50.1 ps whole; tt 38.7, 38.7, 37.7 and 36.3 ps against 36.4 ps. Peaks: ss 0.846, 0.846, 0.851 and 0.846 V against 0.849 V; tt 0.896, 0.896, 0.900 and 0.895 V against 0.897 V.

## trkc's fall against the pulse centre (ps; degrees at 6 GHz)

| | ss | tt |
|---|---|---|
| whole injector | +6.14 | +3.79 |
| slices, against pulse0 (as the benches time it) | +2.56 (−3.58 ps, −7.7°) | +1.24 (−2.55 ps, −5.5°) |
| slices, against pulse3 | +5.43 (−0.71 ps, −1.5°) | +3.30 (−0.49 ps, −1.1°) |
| slices, against the centres weighted 1 : 1 : 2 : 4 | +4.40 (−1.74 ps) | +2.56 (−1.23 ps) |

So (b) with a little of (a): the timed pulse moved 4.6 ps later at ss, the hold 1.05 ps later, both from the same reference edge. The hold did not move against the other edges of the pulse generator; it moved against slice 0's pulse.

## What would restore it

These restore the hold's place against the pulse that times the maps. Timing on slice 3 alone changes the frame, not the circuit: a loop run at ss with the pulses timed on slice 3 gave the same trim and the same decisions as on slice 0 (doc/notes/strength-trim-kept-aside.md), so none of these is known to mend decision_sign at ss.

- Time the pulses on the largest slice (PULSE = "pulse3"): the hold then sits 0.71 ps (ss) and 0.49 ps (tt) earlier against the pulse centre than with the whole injector, against 3.58 and 2.55 ps on pulse0. Slice 3 is on only from 5 eighths up ({inj_s3, inj_s2, inj_s1} = k − 1), which the trim's floor of 5 eighths keeps true.
- Or bring the eighth slices' edges to slice 3's: pulse0's centre must come 2.9 ps earlier at ss and 2.1 ps at tt, nearly all on its fall (4.5 and 3.3 ps after slice 3's), that is the stop gate (xgatepb0/1) and the pull-down (xdrivenq0/1) of slices 0 and 1, and half as much for slice 2. Not sized here.
- Or a later centre hold: trkc must fall 3.6 ps later at ss and 2.5 ps later at tt to stand against pulse0 as before. xcentren from 22 to 18 µm moved trkc by +8.5 ps at ss and +6.0 ps at tt (build/sep_ss_centre, build/sep_tt_centre), and pulse0's centre 0.6 and 0.5 ps earlier (it unloads refd), so trkc against pulse0 by +9.1 and +6.5 ps, about 2.3 and 1.6 ps a µm: about 1.6 µm less (near 20.4 µm) at both corners by interpolation; that size was not run. It also moves trkq and dclk by 1.3 times as much as trkc, since the quadrature delay hangs on centre_n, which the quad_delay and hold_skew rows judge.

## Not checked

- Strengths below 8 eighths: every deck has all four slices on. The offloaded slices keep their gates on start_n and stop_n, so the shared edges should stand, but this was not run.
- ff, and the corner's temperature ends.
- The tank is a sine source, not the extracted core; the loop bench's fit runs the real tank.
