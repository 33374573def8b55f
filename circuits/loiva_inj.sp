* Loiva injector

.subckt loiva_inj outp outn pulse0 pulse_b0 pulse1 pulse_b1 pulse2 pulse_b2 pulse3 pulse_b3 vss

* switch across the tank, four equal slices
* The tank sits near 0.45 V, so the pulse gives the switch little overdrive and it must be wide; that
* overdrive spreads the strength 3 to 4 times over corners, so the sequencer trims it by slices.
* Each slice is a quarter of the 130 um switch, with its own gate node. An odd finger count puts the
* same diffusion on both tank nodes; the slices share one row, so each carries a quarter of its diffusion.
* The model gives four separate devices more gate capacitance than one of as many fingers (shared edges),
* so the finger counts below keep the injector's load on the tank within about 4 fF of the whole one's.
xswitch0 outp pulse0 outn vss sg13_lv_nmos w=32.5u l=0.13u ng=7 as=6.37p ad=6.37p ps=36.25u pd=36.25u $ a quarter of 12.0 up and 9.1 down at typical on the lock bench, 40 fF gate; 4.6 um fingers, 2 % less on-conductance in all than the 25 fingers of 5.2 um
xswitch1 outp pulse1 outn vss sg13_lv_nmos w=32.5u l=0.13u ng=7 as=6.37p ad=6.37p ps=36.25u pd=36.25u $ as slice 0
xswitch2 outp pulse2 outn vss sg13_lv_nmos w=32.5u l=0.13u ng=7 as=6.37p ad=6.37p ps=36.25u pd=36.25u $ as slice 0
xswitch3 outp pulse3 outn vss sg13_lv_nmos w=32.5u l=0.13u ng=7 as=6.37p ad=6.37p ps=36.25u pd=36.25u $ as slice 0

* dummies, one pair a slice
* Each pulse also loads the tank with the switch's channel and kicks its common mode, which alone
* retards the phase at every pulse. A channel on each tank node that vanishes while the switch
* conducts cancels most of both. A slice's dummies follow its own switch, so the cancellation holds
* at every slice count; a slice that is off keeps its dummy gates high, as the whole injector held off does.
xdummyp0 outp pulse_b0 outp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ a quarter of the slice's switch, its channel charge at the pulse peak; 2 um fingers, a quarter of one 16-finger row with the diffusion of the whole 32 um dummy
xdummyn0 outn pulse_b0 outn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as on outp
xdummyp1 outp pulse_b1 outp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0
xdummyn1 outn pulse_b1 outn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0
xdummyp2 outp pulse_b2 outp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0
xdummyn2 outn pulse_b2 outn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0
xdummyp3 outp pulse_b3 outp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0
xdummyn3 outn pulse_b3 outn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.52p ps=10.91u pd=8.76u $ as slice 0

.ends loiva_inj
