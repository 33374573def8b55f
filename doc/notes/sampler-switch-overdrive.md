# Sampler: track switch without overdrive at the tank common mode

An NMOS switch with its source on the tank sits at the tank common mode, 0.43 V at typical and about 0.52 V at 1.14 V. At ss, 1.14 V and 125 °C a switch of 1 µm by 0.13 µm then measured 9.7 kΩ, and its hold-side overlap and junction add 0.7 fF for each micrometre of width, so its time constant is at least 6.8 ps whatever its width. The limit of 1 ps on on-resistance times hold capacitance cannot be reached that way.

The tank is now coupled to each switch through a 55 fF MIM capacitor, and the switch side is biased at about 0.29 V by a follower whose gate sits at 0.58 of the supply. The switch then measures 1.5 kΩ µm at ss, and it opens where falling trk crosses the follower's gate voltage, whatever the tank common mode and the threshold do. Even so the switch alone has a floor near 1 ps at ss from its own overlap and junction, before any comparator gate is added, so the limit stays out of reach with a gate that swings only to the supply.

| Attempt | Front end | Ron x hold capacitance, tt | ss | ff |
|---|---|---|---|---|
| 1 | 3 µm switch straight from the tank, 6.5 fF hold node | 5.5 ps | 21 ps | not run |
| 2 | AC-coupled, 3 µm switch, 3 fF MIM and a 1 µm by 0.25 µm comparator gate | 2.9 ps | 4.1 ps | not run |
| 3 | AC-coupled, 3 µm switch, the comparator gate as the hold capacitor, charge and kick return capacitors (9.1 fF) | 4.4 ps | 6.5 ps | 3.5 ps |

Attempt 1 is computed from the measured switch resistance. Attempts 2 and 3 are simulated (sampler_timing, schematic). Attempt 3 is larger than attempt 2 because the return capacitors that the hold pedestal (sampler-hold-pedestal.md) and the comparator's common-mode kick (sampler-decision-speed.md) needed add about 4 fF. The tracking lag from the 3 dB bandwidth of the whole front end is smaller, 3.2 ps at tt, 4.7 ps at ss and 2.4 ps at ff, since the coupling capacitor sits in series with the hold node.
