# buf swing at ss

The first buffer swung only 0.31 V at ss (1.14 V, 125 °C), against 1.04 V at tt. Its chain lost amplitude at every inverter with a fanout above 1, because an inverter of this kit is barely fast enough for 6 GHz at ss. A fanout-of-1 inverter takes 32 ps there and a fanout-of-2 one 53 ps, with 20 to 80 % edges of 23 ps and 47 ps, against a half period of 83 ps. A DC-coupled chain of such stages also turns small rise and fall differences into a growing offset, so at ss the signal ended up stuck near one rail.

A stand-in for the tank (an LC tank of Q 10 at 6.0 GHz, driven to 0.45 V peak differential by a sine current, 100 fF a side) gave these figures on the way to the present design. Swing is the worst cycle's, with overshoot past a rail not counted.

| Attempt | Change | ss swing | tt power |
|---|---|---|---|
| 1 | first buffer | 29 % | 5.2 mW |
| 2 | CML stage, self-biased inverter, DC-coupled chain at a fanout of 1.7 | stuck | stuck at tt too |
| 3 | two NMOS common-source stages, chain 2.5 to 20 µm at a fanout of 1.6, output AC coupled | 87 % | 8.4 mW |
| 4 | as 3, recentred only at the fourth inverter, output DC coupled | 97 % | 8.6 mW |
| 5 | as 4, gain stages at 0.33 mA, chain 2.5 to 16 µm | 93 % | 7.6 mW |

The fix has three parts. Two NMOS common-source stages with resistor loads give 0.85 V peak to peak a side at ss, since an NMOS stage has about four times the gain-bandwidth of an inverter for the same load. The first inverter after them has a fanout of 1, so it regains the swing. The chain then tapers at a fanout of 1.5 to 1.6 to a 16 µm output stage, with a second AC-coupled, self-biased inverter at the fourth stage to recentre it. Each coupling capacitor costs about 10 % of the swing through the divider it forms with the next gate, so the output stage is driven DC coupled (attempt 3 against 4).

On the real tank these two stages alone missed both rows at ss, because the tank swings less there and carries a common-mode second harmonic. A tailed pair ahead of them now meets both (buf-real-tank.md).
