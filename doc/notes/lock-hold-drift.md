# Hold instant against a moving zero

On the lock bench at the typical process and supply, the centre front end holds within 1 ps of the same instant from −40 to 125 °C (0.7 to 1.7 ps before the pulse centre), as the replica drive intends. The zero of the phase response does not stay put. It lies 7.9 ps after the pulse centre at −40 °C, 4.7 ps at 27 °C and 0.8 ps at 125 °C, so the hold sits 8.6, 6.4 and 2.3 ps early, and the drift is 6.3 ps against the 1 ps allowed.

| Temperature | Zero after pulse centre | Centre hold | Skew | Tank-referred | Push | Range up / down |
|---|---|---|---|---|---|---|
| −40 °C | 7.9 ps | −0.7 ps | −8.6 ps | −180 mV | +0.188 rad | 18.1 / 3.2 MHz |
| 27 °C | 4.7 ps | −1.7 ps | −6.4 ps | −99 mV | +0.157 rad | 17.2 / 4.8 MHz |
| 125 °C | 0.8 ps | −1.5 ps | −2.3 ps | −31 mV | +0.151 rad | 19.4 / 7.4 MHz |

The zero moves with the push, which grows as the tank gets colder and its swing larger (0.48 V against 0.33 V at 125 °C). A hold that tracks the pulse can't follow it, so the push has to go first (inj-phase-push.md, lock-push-bench.md).

The ends' figures carry a fit error of their own. At a temperature end the bench fits two harmonics to 7 steps, while the corner's map fits three to 12. On the clean-clone run's ff waves at −40 °C the two fits put the zero 6.5 ps apart, and on its tt waves at 27 °C 1.5 ps apart. The 6.3 ps drift at tt stands above that error, but the 0.07 ps that ss gives (lock-slow-corner.md) does not show that ss meets the row, since its −40 °C zero comes from the shorter fit.
