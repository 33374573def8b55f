* Loiva varactor

.subckt loiva_var outp outn vtune vss

* plus side
xvp1 vtune outp vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvp2 vtune outp vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvp3 vtune outp vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvp4 vtune outp vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1

* minus side
xvn1 vtune outn vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvn2 vtune outn vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvn3 vtune outn vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1
xvn4 vtune outn vtune vss sg13_lv_nmos w=24u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u l=0.3u rfmode=1

.ends loiva_var
