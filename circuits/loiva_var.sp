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
xtop vtune tap vss rppd w=2u l=16.33u $ 2.13 kOhm, with the lower leg 3.2 kOhm at 27 C, 0.5 V at the DAC's top code
xbottom tap leg vss rppd w=2u l=2.5u $ 0.33 kOhm, the lower leg 1.08 kOhm with xbottomsil
xbottomsil leg vss vss rsil w=0.5u l=53u $ 0.75 kOhm in rsil, whose rise with temperature widens the tap's range at 125 C against the drift
xhold tap vss cap_cmim w=26u l=26u $ 1 pF, holds the tap against the 12 GHz common-mode current

* plus side
xvp1 tap outp tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss
xvp2 tap outp tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss
xvp3 tap outp tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss

* minus side
xvn1 tap outn tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss
xvn2 tap outn tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss
xvn3 tap outn tap vss sg13_lv_nmos w=21u l=0.3u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u rfmode=1 $ a third of the span, the largest code step below 1.0 MHz at ss

.ends loiva_var
