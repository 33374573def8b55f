* StrongARM sampler
.subckt loiva_sampler inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd vss
xclockn clock_bar clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; clock inverter
xclockp clock_bar clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; clock inverter
xtail tail clock_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; tail switch
xinputp drain_p inp tail vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; input pair
xinputn drain_n inn tail vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; input pair
xcrossp1 regen_p regen_n drain_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; latch pmos
xcrossp2 regen_n regen_p drain_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; latch pmos
xcrossn1 regen_p regen_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch nmos
xcrossn2 regen_n regen_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch nmos
xresetp regen_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xresetn regen_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xresetdp drain_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xresetdn drain_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
xtrim0 drain_n t0 drain_n vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; trim
xtrim1 drain_n t1 drain_n vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; trim
xtrim2 drain_n t2 drain_n vss sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; trim
xtrim3 drain_n t3 drain_n vss sg13_lv_nmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trim
xtrim4 drain_n t4 drain_n vss sg13_lv_nmos w=2.4u l=0.3u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; trim
xtrim5 drain_n t5 drain_n vss sg13_lv_nmos w=4.8u l=0.3u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u ; trim
xtrim6 drain_p t6 drain_p vss sg13_lv_nmos w=9.6u l=0.3u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u ; trim
xlatchp q regen_p q_bar vdd vss sg13g2_nor2_1
xlatchn q_bar regen_n q vdd vss sg13g2_nor2_1
.ends loiva_sampler
