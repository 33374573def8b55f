* Loiva tuning DAC

* Segmented 8-bit DAC: d7..d4 switch up to 15 segments of 16 LSB, d3..d0 four
* binary sources, all PMOS units of w=8u l=2u, into the varactor's 3.2 kOhm tap
* divider, which is the whole load. vtune runs from 0 to 0.5 V, so the units keep
* more than 0.6 V of headroom. The units mirror a local diode
* through a 100 kOhm filter, which keeps the flicker noise of the reference chain
* and of vbp out of vtune above about 50 kHz. A larger filter lowers the noise
* further but lengthens the settling of the unit gates after a large code step.
.subckt loiva_vdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vbp vdd vss

* reference
xmirror ndiode vbp vdd vdd sg13_lv_pmos w=36u l=4u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ about 18 uA, long for supply rejection
xndiode ndiode ndiode vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance
xnmirror pdiode ndiode vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xndiode
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=256u l=2u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 32 units
xfilter pdiode pgate vss rhigh w=0.5u l=34u $ 100 kOhm, about 50 kHz with the unit gates

* segment select, active low
xupper1 upper1_n d7 d6 vdd vss sg13g2_nor2_1
xupper2 upper2_n d7 vdd vss sg13g2_inv_1
xupper3 upper3_n d7 d6 vdd vss sg13g2_nand2_1
xlower1 lower1_n d5 d4 vdd vss sg13g2_nor2_1
xlower2 lower2_n d5 vdd vss sg13g2_inv_1
xlower3 lower3_n d5 d4 vdd vss sg13g2_nand2_1

* binary select, active low
xinvert0 d0_n d0 vdd vss sg13g2_inv_1
xinvert1 d1_n d1 vdd vss sg13g2_inv_1
xinvert2 d2_n d2 vdd vss sg13g2_inv_1
xinvert3 d3_n d3 vdd vss sg13g2_inv_1

* binary bits
xbit3 bit3 pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 8 units
xswitch3 vtune d3_n bit3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4.4 uA
xbit2 bit2 pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 units
xswitch2 vtune d2_n bit2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2.2 uA
xbit1 bit1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 units
xswitch1 vtune d1_n bit1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.1 uA
xbit0 bit0 pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 unit
xswitch0 vtune d0_n bit0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.55 uA

* Segment 4q+r is on when the upper pair d7 d6 exceeds q, or equals q while the
* lower pair d5 d4 reaches r. Its select switch feeds the group switch of q, and
* its bypass switch, driven by q+1, goes straight to vtune.
* segments 1 to 3
xsegment1 segment1 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect1 vtune lower1_n segment1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass1 vtune upper1_n segment1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment2 segment2 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect2 vtune lower2_n segment2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass2 vtune upper1_n segment2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment3 segment3 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect3 vtune lower3_n segment3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass3 vtune upper1_n segment3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
* segments 4 to 7
xsegment4 group1 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xsegment5 segment5 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect5 group1 lower1_n segment5 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass5 vtune upper2_n segment5 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment6 segment6 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect6 group1 lower2_n segment6 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass6 vtune upper2_n segment6 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment7 segment7 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect7 group1 lower3_n segment7 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass7 vtune upper2_n segment7 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xgroup1 vtune upper1_n group1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ four segments
* segments 8 to 11
xsegment8 group2 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xsegment9 segment9 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect9 group2 lower1_n segment9 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass9 vtune upper3_n segment9 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment10 segment10 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect10 group2 lower2_n segment10 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass10 vtune upper3_n segment10 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment11 segment11 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect11 group2 lower3_n segment11 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xbypass11 vtune upper3_n segment11 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xgroup2 vtune upper2_n group2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ four segments
* segments 12 to 15
xsegment12 group3 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xsegment13 segment13 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect13 group3 lower1_n segment13 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment14 segment14 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect14 group3 lower2_n segment14 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xsegment15 segment15 pgate vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u $ 16 units
xselect15 group3 lower3_n segment15 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 8.8 uA
xgroup3 vtune upper3_n group3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ four segments

* output pole with the varactor's divider
xpole1 vtune vss cap_cmim w=68u l=68u $ 6.9 pF
xpole2 vtune vss cap_cmim w=68u l=68u $ 6.9 pF
xpole3 vtune vss cap_cmim w=68u l=68u $ 6.9 pF
xpole4 vtune vss cap_cmim w=68u l=68u $ 6.9 pF
xpole5 vtune vss cap_cmim w=68u l=68u $ 6.9 pF
xpole6 vtune vss cap_cmim w=68u l=68u $ 6.9 pF

.ends loiva_vdac
