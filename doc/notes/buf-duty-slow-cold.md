# buf duty cycle at ss and -40 °C

Driven by a pure 0.45 V sine at 6.0 GHz, with every inverter at a PMOS 1.5 times the NMOS, the duty cycle was 49.9 % at tt, 50.6 % at ss and 50.2 % at ff, but 54.0 % at ss and -40 °C, outside 47 to 53 %. Probing each node showed the chain centred up to the fourth inverter (49.4 %), and the error added in the last two stages. The predriver, at a fanout of 1.6 into the output gate, shortens its high time by about 4 % at both slow corners. At ss the output stage happened to cancel half of that, and at -40 °C it did not.

A stronger predriver PMOS (1.8 times the NMOS) overcorrected to 40 % at ss, so the duty cycle is very sensitive to the last stages' ratio. The output PMOS at 1.4 times the NMOS moves every corner down by 1 to 3 %: 48.7 % at tt, 47.9 % at ss, 49.4 % at ff, 51.6 % at ss and -40 °C and 49.3 % at ff, 125 °C and 1.14 V. Every corner is inside the limits, with the least margin (0.9 %) at ss. A duty-cycle loop with its own error amplifier would remove the spread, at the cost of a slow loop that must stay stable while the oscillator is off. On the real tank, behind the tailed input pair, the duty cycle at ss and -40 °C is 49.7 and 51.7 % (buf-real-tank.md).
