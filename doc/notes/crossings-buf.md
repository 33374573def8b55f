# Buffer bench at ss_bcs

What was seen: at ss_bcs (ss transistors, bcs passives, 1.14 V, 125 C) the buf bench stopped before any row was judged, with "the tank runs at 6.323 GHz, more than 5 % from 6.0 GHz; check BANDS" (run build/run_cross_buf_ss_bcs, commit d08986c). At the other three crossings every row was met, with the duty cycle between 49.2 and 51.3 % and the swing at 99.5 % or more.

Cause: the bench picks the bank code by process alone (BANDS in benches/buf.py, band 12 at ss). That code suits ss transistors with wcs capacitors. With bcs capacitors the same band runs 323 MHz above 6.0 GHz, and the bench refuses to judge the buffer so far from its frequency. The buffer itself was not reached, so its duty cycle and swing at this crossing are not known.

Fix: none in this run, since the bench is not changed for the crossings. A band chosen from the corner's passives as well, or found from the tank's own frequency, would let the bench serve this crossing.
