# buf on the real tank at ss

The buffer was first sized against a stand-in for the tank: an LC tank of Q 10 driven by a sine current, 0.45 V peak differential, each side a pure sine. On that source it met 90 % swing and 47 to 53 % duty at tt, ss, ff and both crossings. The buf bench drives the buffer from the real coil, core, bank, varactor and bias, with the divider as a second load, and there the first version, whose two self-biased common-source stages took the tank directly, missed both rows at ss.

| Source, ss (1.14 V, 125 °C) | Tank, peak differential | Swing | Duty |
|---|---|---|---|
| stand-in, pure sine at 6.0 GHz | 0.45 V | 92.4 % | 47.9 % |
| stand-in, pure sine at 6.15 GHz | 0.45 V | 88.9 % | 48.7 % |
| real tank at 5.98 GHz, first version | 0.31 V | 68.4 % | 59.6 to 62.3 % |

The real tank differs from the stand-in in two ways. Its amplitude at ss is 0.31 to 0.33 V peak differential, not 0.45 V, and each side carries a second harmonic of 16 % (22 % at tt, 25 % at ss and -40 °C) in its common mode, as a cross-coupled NMOS core does. A common-mode term adds the same offset to both crossings of a side, so a single-ended stage turns it into a duty error of the same sign on ckp and ckn. At the low amplitude of ss that error was 10 to 15 %.

## Attempts

Attempts 1 to 4 ran against a stand-in that carries the real tank's amplitude and second harmonic at ss. Attempts 5 to 11 ran on the real tank (schematic, buf bench) at ss.

| Attempt | Change | Result at ss |
|---|---|---|
| 1 | weak cross-coupled inverters (0.35 of the main ones) after the second inverter | latched |
| 2 | cross-coupled inverters after the first and third inverters | lost cycles |
| 3 | two tailed pairs with resistor tails in place of the gain stages | 0.42 V peak to peak into the first inverter, output stuck |
| 4 | common-source stage, then an AC-coupled tailed pair with a short-channel tail | 0.33 V peak to peak into the first inverter, output stuck |
| 5 | tailed pair (5 µm, 0.4 mA from vbn) ahead of the two common-source stages, AC coupled into them | pair gain 1.0, 0.6 V peak to peak into the first inverter, output lost cycles |
| 6 | pair at 8 µm and 0.6 mA with 1.2 kohm loads | 87.6 %, duty 44.0 and 55.5 % |
| 7 | as 6, gate and feedback resistors of the new stages cut from 60 to 20 kohm | 90.8 %, 48.5 to 50.5 % |
| 8 | as 7 with 1.5 kohm pair loads (the present buffer) | 91.7 %, 47.9 to 49.5 % |
| 9 | as 8 with weak cross-coupled inverters (1.5 µm NMOS) at the fourth stage | 89.1 %, 47.6 to 49.3 % |
| 10 | as 8 with an 18 µm output stage | 93.6 %, 49.7 to 51.5 %, but 53.5 % at ss and -40 °C |
| 11 | as 10 with the output PMOS 1.3 times the NMOS | 91.5 %, 47.0 to 48.7 % |

The tailed pair in attempt 5 cut the second harmonic from 15 % of the swing at its gates to 5 % at its drains, but gave too little gain. In attempt 6 the two sides of the chain settled about 0.1 V apart after the start and came together only after 20 ns, because the new coupling capacitors and 60 kohm resistors made a time constant of about 6 ns. With 20 kohm resistors the chain settles within 12 ns, before the bench reads it. Attempt 9 held ckp and ckn no closer together and cost 2.6 % of the swing, so the chain stays without cross-coupling. Attempts 10 and 11 looked for more swing margin at ss. A larger output stage moves the duty cycle at both slow corners the same way, and a weaker PMOS gives the swing back, so the 16 µm stage stays.

## Present buffer

A tailed NMOS pair, its tail a 30-unit mirror of the bias block's vbn (0.6 mA), now takes the tank through 40 fF coupling capacitors. It is AC coupled into the two self-biased common-source stages, which feed the inverter chain as before. At ss the pair has a gain of 1.8 from its gates and cuts the second harmonic from 16 % of the swing to 3.4 %, and at the first inverter's output it is under 1 %. These figures come from the schematic on the buf bench, with bands 9, 7 and 11 at tt, ss and ff and vtune at 0.25 V. The crossings were run once by hand on the same bench.

| Corner | Tank, peak differential | Swing | Duty, ckp and ckn | Power | Tank-side capacitance |
|---|---|---|---|---|---|
| tt (1.2 V, 27 °C) | 0.42 V | 100 % | 48.7 % | 8.34 mW | 12.2 fF |
| ss (1.14 V, 125 °C) | 0.31 V | 91.7 % | 47.9 and 49.5 % | 5.97 mW | 11.8 fF |
| ff (1.26 V, -40 °C) | 0.52 V | 100 % | 49.4 % | 10.14 mW | 12.0 fF |
| ss, 1.14 V, -40 °C | 0.45 V | 98.9 % | 49.7 and 51.7 % | 6.38 mW | 12.3 fF |
| ff, 1.14 V, 125 °C | 0.34 V | 100 % | 49.3 % | 7.97 mW | 11.7 fF |

At ss the two duty cycles still differ by 1.6 % after the bench's 14 ns settling time. With 22 ns of settling both read 47.9 %, the same as on the pure-sine stand-in, so the margin left at ss (0.9 % on the duty cycle, 1.7 % on the swing) belongs to the inverter chain, not to the tank.
