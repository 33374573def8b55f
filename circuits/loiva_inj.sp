* Loiva injector

.subckt loiva_inj outp outn pulse vss

* switch across the tank
* The tank sits near 0.43 V, so the 1.0 V pulse gives only about 0.15 V of overdrive and the switch must be wide.
* An odd finger count puts the same diffusion on both tank nodes.
xswitch outp pulse outn vss sg13_lv_nmos w=100u l=0.13u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u $ 5 MHz lock range at ss, 125 fF gate

.ends loiva_inj
