# Bias current of the vbp branch

What failed: the vbp diode carries 21.3 uA at typical instead of 20 uA, and a unit PMOS mirror with its drain at 0.6 V gives 21.6 uA at typical, 20.6 uA at the slow corner and 23.1 uA at the fast corner. Every current taken from vbp, the oscillator tail among them, is high by the same fraction.

Cause: the NMOS unit that feeds the vbp diode has its drain at vbp (0.63 V at typical, 0.72 V at the fast corner) while the reference diode sits at vbn (0.46 V and 0.42 V). A 2u/0.5u NMOS in this kit changes its current by about 35 % a volt of drain voltage, and a longer unit is no cure, since at the same gate voltage a 2 um long NMOS carries twice the current per square of a 0.5 um one, so the ratio would move with the corner instead.

Status: open. The block keeps the unit mirror, so the error is the same for every consumer and each consumer's own drain voltage adds its own. A cascode on the NMOS unit, or a reference diode whose drain is lifted to the vbp level, would remove most of it at the cost of one or two devices and some headroom.
