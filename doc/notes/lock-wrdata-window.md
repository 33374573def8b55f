# lock bench stops at ss

The lock bench stopped at ss on its 125 °C map with "window 3e-09 to 5.722670405304578e-08 leaves the data". The amplitude of the quiet tank was read up to the stop time that the bench had computed, but the deck writes that stop to ngspice with seven significant digits (5.722670e-08 s), so the run ended 4e-15 s before it. The window check rejected the read, and the bench exited before it printed its ss figures. The first reading of the cause blamed the six-digit time of wrdata, but wrdata writes time with eleven digits.

The fix is in the measurement. loiva/lock.py reads the tank amplitude through tank_amplitude, which ends the window at the last written point when the trace stops within one maximum time step of the window's stop, and fails when it stops earlier. tests/test_lock.py checks a 0.41 V tank whose trace ends 4e-15 s short of the stop, a swing that halves in either order, and a trace that ends a nanosecond short, which must fail.
