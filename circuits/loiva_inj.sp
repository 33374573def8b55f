* Loiva injector

.subckt loiva_inj outp outn pulse0 pulse_b0 pulse1 pulse_b1 pulse2 pulse_b2 pulse3 pulse_b3 vss

* switch across the tank, four slices of 1, 1, 2 and 4 eighths
* The tank sits near 0.45 V, so the pulse gives the switch little overdrive and it must be wide; that
* overdrive spreads the strength 3 to 4 times over corners, so the sequencer trims it in eighths.
* Each slice is its share of the 130 um switch, with its own gate node. An odd finger count puts the
* same diffusion on both tank nodes; the slices share one row, so each carries its share of the diffusion.
* The model gives separate devices more gate capacitance than one of as many fingers (shared edges),
* so the finger counts below keep the injector's load on the tank within a few fF of the whole one's.
xswitch0 outp pulse0 outn vss sg13_lv_nmos w=16.25u l=0.13u ng=3 as=3.185p ad=3.185p ps=18.125u pd=18.125u $ an eighth, about 2.6 MHz of the 21 MHz in all at typical on the lock bench, 20 fF gate; 5.4 um fingers
xswitch1 outp pulse1 outn vss sg13_lv_nmos w=16.25u l=0.13u ng=3 as=3.185p ad=3.185p ps=18.125u pd=18.125u $ an eighth, as slice 0
xswitch2 outp pulse2 outn vss sg13_lv_nmos w=32.5u l=0.13u ng=7 as=6.37p ad=6.37p ps=36.25u pd=36.25u $ a quarter, 4.6 um fingers
xswitch3 outp pulse3 outn vss sg13_lv_nmos w=65u l=0.13u ng=13 as=12.74p ad=12.74p ps=72.5u pd=72.5u $ a half, 5.0 um fingers

* dummies, one pair a slice
* Each pulse also loads the tank with the switch's channel and kicks its common mode, which alone
* retards the phase at every pulse. A channel on each tank node that vanishes while the switch
* conducts cancels most of both. A slice's dummies follow its own switch, so the cancellation holds
* at every strength; a slice that is off keeps its dummy gates high, as the whole injector held off does.
* Every dummy has 2 um fingers, so the slices' dummies scale with their switches finger for finger.
xdummyp0 outp pulse_b0 outp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.91p ad=0.76p ps=5.455u pd=4.38u $ a quarter of the slice's switch, its channel charge at the pulse peak; an eighth of the whole 32 um dummy and of its diffusion
xdummyn0 outn pulse_b0 outn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.91p ad=0.76p ps=5.455u pd=4.38u $ as on outp
xdummyp1 outp pulse_b1 outp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.91p ad=0.76p ps=5.455u pd=4.38u $ as slice 0
xdummyn1 outn pulse_b1 outn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.91p ad=0.76p ps=5.455u pd=4.38u $ as slice 0
xdummyp2 outp pulse_b2 outp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ a quarter of the slice's switch, twice slice 0's
xdummyn2 outn pulse_b2 outn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as on outp
xdummyp3 outp pulse_b3 outp vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=21.82u pd=17.52u $ a quarter of the slice's switch, four times slice 0's
xdummyn3 outn pulse_b3 outn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=21.82u pd=17.52u $ as on outp

.ends loiva_inj
