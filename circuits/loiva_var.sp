* Loiva varactor

* Inversion-mode varactors in RF mode stand in for the kit's varicap, which stops a transient above 50 C.
* A section's capacitance step is steep over about 0.15 V of its source voltage, so the varactor sits on
* a tap at a third of vtune and works on the gentle start of its step over the whole DAC range.
* The divider is the tuning DAC's whole load. Its low resistance keeps the tap within a millivolt of
* its DC level while the varactor rectifies part of the tank swing, and lets it settle in a nanosecond.
* The RF model's gate resistance is set per instance, not per finger, so each side is split into three
* instances.
.subckt loiva_var outp outn vtune vss

* tap at a third of vtune
xtop vtune tap vss rppd w=2u l=16.33u $ 2.13 kOhm, with xbottom 3.2 kOhm, 0.5 V at the DAC's top code
xbottom tap vss vss rppd w=2u l=8.17u $ 1.07 kOhm
xhold tap vss cap_cmim w=26u l=26u $ 1 pF, holds the tap against the 12 GHz common-mode current

* plus side
xvp1 tap outp tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz
xvp2 tap outp tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz
xvp3 tap outp tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz

* minus side
xvn1 tap outn tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz
xvn2 tap outn tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz
xvn3 tap outn tap vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1 $ a third of the 180 MHz span at 6.0 GHz

.ends loiva_var
