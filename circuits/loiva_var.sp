* Loiva varactor

* Inversion-mode varactors in RF mode stand in for the kit's varicap, which stops a transient above 50 C.
* The capacitance step of a section is steep over about 0.15 V of its source voltage, so the main section
* sits on a tap at a third of vtune and works on the gentle start of its step over the whole DAC range,
* while a small section on vtune itself lifts the bottom of the range. The RF model's gate resistance is set per
* instance, not per finger, so the main section is split into three instances a side.
.subckt loiva_var outp outn vtune vss

* tap at a third of vtune
xtop vtune tap vss rhigh w=1u l=12.3u $ 16.7 kOhm, with xbottom 25 kOhm across the DAC output
xbottom tap vss vss rhigh w=1u l=6.05u $ 8.3 kOhm
xhold tap vss cap_cmim w=52u l=52u $ 4 pF, holds the tap against the 12 GHz common-mode current

* main section, plus side
xmp1 tap outp tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section
xmp2 tap outp tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section
xmp3 tap outp tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section

* main section, minus side
xmn1 tap outn tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section
xmn2 tap outn tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section
xmn3 tap outn tap vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u rfmode=1 $ a third of the main section

* small section on vtune
xtp vtune outp vtune vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1 $ a fifteenth of the main section, steepest in the lower third
xtn vtune outn vtune vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1 $ a fifteenth of the main section, steepest in the lower third

.ends loiva_var
