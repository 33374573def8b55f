# Model runs: the logic out of step after rejected time steps

What was seen: with the measured held curves in the drift ramps, the model bench at ff read a tracking dither of 0.555 ps, against 0.21 ps before and the row's 0.3 ps. The worst window was the last 100 µs of the falling ramp (125 to −40 °C). There the centre comparator's input stayed negative (samp 0, quad 1, so the logic's error was 1 and its integrator should have stepped the code down), yet the code rose at the integrator's full rate, one code in 33 µs, and the phase ran from 0.022 to 0.15 rad within 100 µs. The log held 7,739 d_cosim messages "XSPICE time is behind vtime", most of them in the last 0.8 ms of that ramp, against 463 in the same ramp of the clean-clone run of 861a3ae.

Cause: d_cosim runs the logic forward only. When ngspice rejects a time step after the logic has evaluated at its end, the deck goes back in time and the logic does not, so the logic's state no longer follows its inputs. At a 16 ns maximum step, one step spans a whole clk62 period.

Fix: the model bench steps at 8 ns at most (benches/model.py, MAX_STEP), half the logic's clock. The same falling ramp deck at 8 ns gave 186 messages, all of them around lock, and a largest window of 0.197 ps; it took 62 s of CPU against 36 s at 16 ns.

Runs: /tmp decks of the model bench at ff on the commit before the fix (ramp_falling.sp, rerun as it was and with .tran's step at 8 ns, with the comparator inputs and enables saved); not committed. A run with the sampler decisions bridged back to analog levels, which adds breakpoints at each decision, locked 1.1 ms later and showed no runaway at the ramp's end, so the fault depends on where the steps fall.

Open: the bench does not count these messages, so a run whose logic falls out of step is not refused by itself; only its figures show it.
