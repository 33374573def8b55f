# div2 load on the tank

With the latch clock pairs driven straight through the coupling capacitors, the tank saw 10 to 13 fF a side (small-signal, at tt), about 25 MHz of pulling, against a few fF that the oscillator plan allows. Each input side drives two clock gates, and those gates carry the whole latch current, so they cannot be made small. Shrinking the coupling capacitor to cut the load also cut the clock swing below what the clock pairs need.

A buffer of two 2.5 µm input devices on a 300 µA tail now takes the input. Behind 30 fF coupling capacitors the tank sees 5.4 fF a side at rest and 5.3 fF a side while the chain divides at tt (5.1 fF at ss, 5.4 fF at ff), and turning the TSPC stages off moves it by less than 0.01 fF. The buffer costs three transistors and 0.36 mW.
