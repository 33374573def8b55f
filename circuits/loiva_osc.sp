* Loiva oscillator core

.subckt loiva_osc outp outn ct vbp osc_en vdd vss

* cross-coupled pair
xm1 outp outn vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u $ 12 mS at 1 mA, start-up in band 15 at ss
xm2 outn outp vss vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u $ 12 mS at 1 mA, start-up in band 15 at ss

* tail source
xm3 ct tailgate vdd vdd sg13_lv_pmos w=600u l=0.5u ng=100 as=115.8p ad=114p ps=650.6u pd=638u $ 100 units of 20 uA, 2.0 mA

* tail filters
* The gate capacitor swamps the tail's Cgd. Without it the centre-tap shift at start-up detunes the tail
* gate, and the tail current takes about 200 ns to settle.
xm4 vdd ct vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ about 2 pF, shunts tail noise at 2 f0
xm7 vdd tailgate vdd vdd sg13_lv_pmos w=180u l=10u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u $ about 20 pF on the tail gate

* enable
* The pass device isolates vbp while the pull-up holds the tail off, so the bias diode never sees vdd.
xm5 tailgate osc_en vbp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes DC only
xm6 tailgate osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the tail off

.ends loiva_osc
