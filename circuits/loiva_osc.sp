* Loiva oscillator core

.subckt loiva_osc outp outn ct vbp osc_en vdd vss

* cross-coupled pair
xm1 outp outn vss vss sg13_lv_nmos w=120u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u l=0.13u $ 1 mA a side near 0.6 V Vgs
xm2 outn outp vss vss sg13_lv_nmos w=120u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u l=0.13u $ 1 mA a side near 0.6 V Vgs

* tail source
xm3 ct tailgate vdd vdd sg13_lv_pmos w=600u l=0.5u ng=100 as=115.8p ad=114p ps=650.6u pd=638u $ 100 units of 20 uA, 2.0 mA

* tail filter
xm4 vdd ct vdd vdd sg13_lv_pmos w=80u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u l=2u $ about 2 pF, inverted at the centre tap voltage

* enable
* The pass device isolates vbp while the pull-up holds the tail off, so the shared bias diode never sees vdd.
xm5 tailgate osc_en vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes DC only
xm6 tailgate osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the tail gate up when off

.ends loiva_osc
