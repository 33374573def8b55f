* Loiva varactor

* Inversion-mode varactors in RF mode stand in for the kit's varicap, which stops a transient above 50 C.
* The RF model's gate resistance is set per instance, not per finger, so each side is split into four instances.
.subckt loiva_var outp outn vtune vss

* plus side
xvp1 vtune outp vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvp2 vtune outp vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvp3 vtune outp vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvp4 vtune outp vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz

* minus side
xvn1 vtune outn vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvn2 vtune outn vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvn3 vtune outn vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz
xvn4 vtune outn vtune vss sg13_lv_nmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u rfmode=1 $ a quarter of the 185 MHz span at 6.0 GHz

.ends loiva_var
