# buf on the real tank at ss

The buffer was first sized against a stand-in for the tank: an LC tank of Q 10 driven by a sine current, 0.45 V peak differential, each side a pure sine. On that source it met 90 % swing and 47 to 53 % duty at tt, ss, ff and both crossings. The buf bench now drives the buffer from the real coil, core, bank, varactor and bias, with the divider as a second load, and there the buffer misses both rows at ss.

| Source, ss (1.14 V, 125 °C) | Tank, peak differential | Swing | Duty |
|---|---|---|---|
| stand-in, pure sine at 6.0 GHz | 0.45 V | 92.4 % | 47.9 % |
| stand-in, pure sine at 6.15 GHz | 0.45 V | 88.9 % | 48.7 % |
| real tank at 5.98 GHz | 0.31 V | 68.4 % | 59.6 to 62.3 % |

The real tank differs from the stand-in in two ways. Its amplitude at ss is 0.31 to 0.33 V peak differential, not 0.45 V, and each side carries a second harmonic of 16 % (22 % at tt, 25 % at ss and -40 °C) in its common mode, as a cross-coupled NMOS core does. The gain stages and inverters of each side are single ended, so that common-mode second harmonic moves every crossing of its side, and at the low amplitude of ss it shifts the duty cycle by 10 to 15 %. At ss and -40 °C the real tank gives 0.45 V, yet the buffer reaches only 60.8 % and 58.5 to 64.6 %. At tt, ff and ff at 125 °C and 1.14 V the real tank and the stand-in agree within 0.3 %.

These attempts, run against a stand-in that carries the real tank's amplitude and second harmonic at ss, did not reach the rows.

| Attempt | Change | Result at ss |
|---|---|---|
| 1 | weak cross-coupled inverters (0.35 of the main ones) after the second inverter | latched |
| 2 | cross-coupled inverters after the first and third inverters | lost cycles |
| 3 | two tailed pairs with resistor tails in place of the gain stages | 0.42 V peak to peak into the first inverter, output stuck |
| 4 | common-source stage, then an AC-coupled tailed pair with a short-channel tail | 0.33 V peak to peak into the first inverter, output stuck |

A fix needs a front end that rejects the tank's common mode at twice the carrier, which a tailed pair does only when its tail node is small (a resistor or a wide current-source tail gives a common-mode gain near 1 at 12 GHz), and a gain of about 3 at 6 GHz at ss from 0.26 V peak to peak at the gates. Each NMOS stage tried gives 1.1 to 1.6 there, so it takes a third stage and about 1 mW more. A larger tank swing at ss (a tail above 2 mA) would relax the gain. Both rows stay pending at ss until then.
