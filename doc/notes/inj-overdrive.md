# Injector overdrive and corner spread

The tank's common mode sits near 0.43 V at typical and the injector's threshold, with body effect, near 0.45 V. A gate pulse that peaks at 1.0 V therefore gives the switch only about 0.15 V of overdrive at the tank zero crossing, and the phase step depends strongly on the pulse peak. With a 60 µm switch on the project's tank, widening the pulse from 39 ps (0.99 V peak) to 46 ps (1.06 V peak) raised the phase step from 0.12 to 0.21 rad a pulse, a lock range from 4.8 to 8.2 MHz.

The same 60 µm switch gave only 3.4 MHz below and 4.6 MHz above at ss, where the supply is 1.14 V, the pulse is 60 ps wide and the sin 2θ response averages out over a third of a cycle. The ss range is about half the typical one for any width, so the switch is sized for ss. At 100 µm the ranges are those of the injection lock bench, about 13 MHz at typical, against the 8 MHz that was planned. A narrower range at typical together with 5 MHz at ss is not reachable with a pulse that follows the gate delay.

Every 10 µm of switch adds about 6 fF a side to the tank and 12 fF to the driver's load.
