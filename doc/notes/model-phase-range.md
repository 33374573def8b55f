# Model phase while injection is off

What was seen: after the trim and band search states, with injection still off, the phase node of the
Adler model stood at about 50,000 rad.

Cause: without injection the phase runs at the free-running detuning, up to several hundred MHz during
band search. ngspice judges a node by a tolerance relative to its value, so at 50,000 rad it would accept
errors of tens of radians once injection came on.

Fix: while injection is off the phase relaxes to its start value within about a nanosecond
(model/loiva_adler.va). It has no meaning then, and the divider takes the frequency, not the phase.
A run that slips for milliseconds still grows the phase, and such a run is a failing one.
