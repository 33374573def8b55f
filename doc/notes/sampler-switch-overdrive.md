# Sampler: track switch without overdrive at the tank common mode

An NMOS switch with its source on the tank sits at the tank common mode, 0.43 V at typical and about 0.52 V at 1.14 V. At ss, 1.14 V and 125 °C a switch of 1 µm by 0.13 µm then measured 9.7 kΩ, and its hold-side overlap and junction add 0.7 fF for each micrometre of width, so its time constant is at least 6.8 ps whatever its width. The target of 1 ps cannot be reached that way.

The tank is now coupled to each switch through a 55 fF MIM capacitor, and the switch side is biased at about 0.29 V by a follower whose gate sits at 0.58 of the supply. The switch then measures 1.5 kΩ µm at ss, and the switch opens where falling trk crosses the follower's gate voltage, whatever the tank common mode and the threshold do.

The on-resistance times hold capacitance still exceeds 1 ps, and the return capacitors that attempt 3 needed (sampler-hold-pedestal.md) made it larger. The floor at the new bias is about 1 ps from the switch's own overlap and junction, before any comparator gate is added.

| Attempt | Switch and hold node | On-resistance x hold capacitance, tt | ss, 125 °C |
|---|---|---|---|
| 1 | direct from the tank, 3 µm | about 7.6 ps | about 30 ps |
| 2 | AC-coupled, 3 µm, 3 fF MIM and a 1 µm by 0.25 µm comparator gate | 2.9 ps | 4.1 ps |
| 3 | AC-coupled, 3 µm, the comparator gate as the hold capacitor with the charge and kick return capacitors | 4.4 ps | see the sampler_timing bench |

A lower bias would lower the resistance, but the hold pedestal (sampler-hold-pedestal.md) then takes the hold node below ground.
