# Reset test and the held words

What failed: the reset test did not notice a holding register of the register block left out of reset (INTEG_FRAC's held fraction), although prdata then carries an unknown value.

Cause: its random reads happened to read INTEG_INT first, which loads the held word, and a sweep in address order does the same.

Fix: after every reset the test reads each of the 64 addresses once from the top, so that each held word is read before the word that loads it, and looks at prdata and pslverr in each access phase. tests/test_rtl.py removes that reset from a copy and expects an unknown prdata.

The register block's reset lengths leave the lock detector waiting 16 windows, so the short trials of the test also draw LOCK_WINDOW.WINDOWS from 0 and 1. Otherwise the random pins slip too often for TRACK to be reached.
