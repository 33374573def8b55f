# Lock and sampler benches at the crossings

The lock bench held the lock range at every crossing (lock_up and lock_down at least 5.78 MHz against 4) and read no detector decision of the wrong sign. The sampler_timing bench met its decision time and trim rows at every crossing. The misses below are rows that stand in signoff/pending at the locked corners, and they are wider at some crossings (runs build/run_cross_lock_CROSSING and build/run_cross_sampler_timing_CROSSING, commit d08986c). No circuit was changed for these runs.

The lock bench maps the corner's own temperature first and then the other end of -40 to 125 C. The table gives the centre front end's skew at each end.

| Crossing | skew at -40 C | skew at 125 C | hold_skew | hold_drift | quad_delay |
|---|---|---|---|---|---|
| ss_cold | 127.8 mV | 87.3 mV | missed, 127.8 mV | 0.21 ps | 54.42 ps |
| ff_hot_low | 102.5 mV | 57.0 mV | missed, 102.5 mV | 0.82 ps | 37.22 ps |
| ss_bcs | 117.4 mV | 77.8 mV | missed, 117.4 mV | 0.06 ps | 54.40 ps |
| ff_wcs | 71.6 mV | 129.5 mV | missed, 129.5 mV | missed, 6.68 ps | 37.28 ps |

hold_skew is pending at tt and ss (126.8 and 130.5 mV at -40 C) and met at ff (43.7 mV). At the crossings it is missed at every one, also with ff transistors. At ff_hot_low the cold end differs from the ff corner only in its supply, and 1.14 V instead of 1.26 V gives 102.5 mV there against 43.7 mV. At ff_wcs the hot end differs from the ff corner's hot end only in its passives, and wcs instead of bcs gives 129.5 mV against 8.8 mV. hold_drift, pending at tt (3.27 ps) and ff (4.27 ps), reads 6.68 ps at ff_wcs, where the centre front end's skew moves from -3.33 ps at -40 C to -10.01 ps at 125 C. The cause is the one of lock-hold-drift.md and lock-detector-attempts.md. The centre front end holds several picoseconds from the phase-response zero, and that zero moves with the push over temperature.

sampler_rc is pending at every locked corner (4.4, 6.5 and 3.5 ps at tt, ss and ff against 1) and reads 4.31, 5.71, 5.63 and 3.92 ps at ss_cold, ff_hot_low, ss_bcs and ff_wcs. The floor is the AC-coupled switch of sampler-switch-overdrive.md.
