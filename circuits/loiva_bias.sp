* Loiva bias generator

* iref is the gate and drain of the NMOS diode xref. vbn follows it through a
* pass switch, so the vbn decoupling sits outside the diode loop (no ringing)
* and with the switch resistance it filters the diode noise.
.subckt loiva_bias iref bias_en vbn vbp vdd vss

* enable inverter
xinv bias_en_b bias_en vdd vss sg13g2_inv_1

* NMOS reference diode
xref iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit diode, 20 uA
xpass iref bias_en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate line only, no dc current
xoffn vbn bias_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls vbn to vss when off
xdecn vss vbn vss vss sg13_lv_nmos w=20u l=5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 100 um2, about 1.1 pF

* PMOS reference diode
xmir vbp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit mirror, 20 uA
xdiop vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ unit diode, 20 uA
xoffp vbp bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls vbp to vdd when off
xdecp vdd vbp vdd vdd sg13_lv_pmos w=20u l=5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 100 um2, about 1.1 pF

.ends loiva_bias
