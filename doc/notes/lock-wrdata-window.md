# lock bench stops at ss

The lock bench stopped at ss on its 125 °C map with "window 3e-09 to 5.722670405304578e-08 leaves the data". The amplitude of the quiet tank is read up to the run's stop time, but wrdata writes time with six significant digits, so the last point it wrote (5.72267e-08 s) lies just short of the stop. The window check rejects it, and the bench exits before it prints its ss figures.

The fix is to end the window at the last written point, or to write time with more digits. It is not in this revision, so lock_up, lock_down, quad_delay, hold_drift and hold_skew are not measured at ss and stand in signoff/pending.
