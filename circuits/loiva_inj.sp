* Loiva injector

.subckt loiva_inj outp outn pulse pulse_b vss

* switch across the tank
* The tank sits near 0.45 V, so the pulse gives the switch little overdrive and it must be wide.
* An odd finger count puts the same diffusion on both tank nodes.
xswitch outp pulse outn vss sg13_lv_nmos w=130u l=0.13u ng=25 as=25.48p ad=25.48p ps=145u pd=145u $ 17 MHz up and 4.8 MHz down at typical on the lock bench, 160 fF gate

* dummies
* Each pulse also loads the tank with the switch's channel and kicks its common mode, which alone
* retards the phase at every pulse. A channel on each tank node that vanishes while the switch
* conducts cancels most of both.
xdummyp outp pulse_b outp vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ a quarter of the switch, its channel charge at the pulse peak
xdummyn outn pulse_b outn vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ a quarter of the switch, its channel charge at the pulse peak

.ends loiva_inj
