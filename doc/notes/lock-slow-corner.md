# Lock range and quadrature delay at the slow corner

The lock bench gave its first figures at ss once its amplitude window was fixed (lock-wrdata-window.md). They come from the schematic, and the clean-clone run's ss waves, read with the same code, give the same values.

| Figure | ss, 125 °C | ss, −40 °C | Limit |
|---|---|---|---|
| Lock range up | 8.55 MHz | | at least 4 MHz |
| Lock range down | 3.51 MHz | | at least 4 MHz |
| Push at the middle of the range | +0.063 rad | | |
| Quadrature delay | 58.06 ps | 54.89 ps | 25 to 58 ps |
| Hold skew, tank-referred | 74.0 mV | 89.4 mV | at most 90 mV |
| Hold drift | 0.07 ps | | at most 1 ps |

The range down misses by 0.5 MHz, and the quadrature delay passes its limit by 0.06 ps at 125 °C. At ss and 125 °C the map's first harmonic is 0.149 rad against 0.261 at typical, so the whole range shrinks from 22.0 to 12.1 MHz. The pulse is 52.7 ps wide there against 38.1 ps at typical, with a tank swing of 0.32 V against 0.41 V. Which of the slower switch, the wider pulse and the smaller swing costs the most has not been measured. The quadrature front end holds 58.3 ps after the pulse centre at 125 °C, against 43 to 45 ps at typical, while the centre front end moves by 2 ps. The difference is the pair of inverters that delays the quadrature drive in the pulse generator, and they slow down at ss and 125 °C.

No circuit was changed in this revision, so both rows stay open at ss.

## With the hold device and the smaller bank

With the pulse generator's hold device on refn and the bank at 0.65 of its former step (inj-phase-push.md, tank-span-drift.md), the lock bench gave at ss (private run blocks_lock_ss, schematic):

| Figure | ss, 125 °C | ss, −40 °C | Limit |
|---|---|---|---|
| Lock range up | 4.533 MHz | | at least 4 MHz |
| Lock range down | 7.033 MHz | | at least 4 MHz |
| Push at the middle of the range | −0.031 rad | | |
| Quadrature delay | 58.42 ps | 54.99 ps | 25 to 58 ps |
| Hold skew, tank-referred | 84.9 mV | 129.9 mV | at most 90 mV |
| Hold drift | 0.18 ps | | at most 1 ps |

The range is now wider below than above, and lock_down is met. The centre front end holds 7.4 and 7.5 ps before the phase-response zero at the two temperature ends. At −40 °C the tank swing is larger, so the same skew reads 129.9 mV at the tank, and hold_skew now misses at ss as it does at tt. The quadrature delay is shortened in pulsegen-quad-delay.md.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the quadrature pull-up of pulsegen-quad-delay.md, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
