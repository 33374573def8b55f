* Track-and-hold StrongARM sampler with offset trim
.subckt loiva_sampler inp inn trk clk t0 t1 t2 t3 t4 t5 t6 q vdd vss

* coupling from the tank
* The tank common mode (0.43 to 0.52 V) leaves a switch at its source almost no overdrive, about
* 10 kohm um at ss. The coupling capacitors let the switches work at the lower bias level instead.
xcouplep couple_p inp cap_cmim w=6u l=6u ; 55 fF, passes about 0.7 of the tank swing
xcouplen couple_n inn cap_cmim w=6u l=6u ; matches xcouplep
* The bias resistors are low on purpose. Each hold leaves a little switch charge on the coupling
* node, and its mismatch sets a differential level of charge x rate x resistance, 4 mV at 500 kohm.
* The same resistance clears the decision's kick within one reference period.
xbiasp couple_p bias vss rhigh w=0.5u l=15u ; 50 kohm, corner near 60 MHz
xbiasn couple_n bias vss rhigh w=0.5u l=15u ; matches xbiasp

* track-and-hold switches
* trk carries about 21 fF, both switches and the input of xdrive.
xtrackp hold_p trk couple_p vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; hold side on the shared middle diffusion
xtrackn hold_n trk couple_n vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; matches xtrackp

* charge return
* The switch leaves about 0.3 V of channel and overlap charge on the hold node, which would take it
* below ground and turn the switch back on. A capacitor from trk_bar puts most of it back. A MOS
* device did the same but added its threshold mismatch to the offset.
xreturnp hold_p trk_bar cap_cmim w=1.14u l=1.14u ; 2 fF, smallest MIM
xreturnn hold_n trk_bar cap_cmim w=1.14u l=1.14u ; matches xreturnp

* dummy load while holding
xdrive trk_bar trk vdd vss sg13g2_inv_4
xdummyp dummy_p trk_bar couple_p vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; equal to xtrackp
xdummyn dummy_n trk_bar couple_n vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; equal to xtrackn
xloadp dummy_p vss cap_cmim w=1.7u l=1.7u ; stands for the return capacitors and the switch diffusion
xloadn dummy_n vss cap_cmim w=1.7u l=1.7u ; matches xloadp

* The comparator gate is a nonlinear capacitor. With a capacitor alone in its place the hold state
* loaded a 0.35 V tank 1.2 fF less than the track state, so a copy of the input device is added.
* The copies share one source node as the input pair shares its tail. Separate floating sources
* stopped a tank transient with a time step too small.
xreplicap vss dummy_p replica_tail vdd sg13_lv_pmos w=2.4u l=0.25u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; gate like xinputp in reset
xreplican vss dummy_n replica_tail vdd sg13_lv_pmos w=2.4u l=0.25u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; matches xreplicap

* bias level
* The follower puts the bias one switch threshold below a fixed fraction of the supply, so the
* switches open at that level whatever their threshold does over process and temperature.
xtopdiv vdd bias_gate vss rhigh w=0.5u l=100u ; upper divider leg
xbotdiv bias_gate vss vss rhigh w=0.5u l=140u ; lower divider leg
xfollow vdd bias_gate bias vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; same geometry as the switches
xfollowload bias vss vss rhigh w=0.5u l=40u ; about 2 uA
xbiasdecap bias vss cap_cmim w=5u l=5u ; 38 fF

* clock
xclock clock_bar clk vdd vss sg13g2_inv_2

* common-mode kick return
* As the tail rises it lifts both hold nodes by about 0.27 V through the input gates, which starves
* the input pair. The falling clock_bar pulls them back by about the same charge.
xkickp hold_p clock_bar cap_cmim w=1.14u l=1.14u ; 2 fF, smallest MIM
xkickn hold_n clock_bar cap_cmim w=1.14u l=1.14u ; matches xkickp

* StrongARM
xtail tail clock_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u ; sets the decision speed
xinputp drain_p hold_p tail vdd sg13_lv_pmos w=2.4u l=0.25u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; 0.6 um2, 2.8 mV sigma, its gate is the hold capacitor
xinputn drain_n hold_n tail vdd sg13_lv_pmos w=2.4u l=0.25u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; matches xinputp
xtrimp drain_p trim_p tail vdd sg13_lv_pmos w=1.3u l=0.5u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; about 2 mV a code at the input
xtrimn drain_n trim_n tail vdd sg13_lv_pmos w=1.3u l=0.5u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; matches xtrimp
xcrossp out_p out_n drain_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; regeneration
xcrossn out_n out_p drain_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xcrossp
xlatchp out_p out_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; regeneration
xlatchn out_n out_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xlatchp
* The capacitors lengthen the integration on the input drains before the cross-coupled pairs
* turn on, which halves the share of the latch devices in the offset for about 90 ps more delay.
xintegp drain_p vss cap_cmim w=2.4u l=2.4u ; 9 fF
xintegn drain_n vss cap_cmim w=2.4u l=2.4u ; matches xintegp
xresetp drain_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the node while clk is low
xresetn drain_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xresetp
xclearp out_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the node while clk is low
xclearn out_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xclearp

* SR latch
* The inverters give both comparator outputs the same load whatever q holds.
xsetbar set_bar out_n vdd vss sg13g2_inv_1
xresetbar reset_bar out_p vdd vss sg13g2_inv_1
xlatchq q set_bar q_bar vdd vss sg13g2_nand2_1
xlatchqbar q_bar reset_bar q vdd vss sg13g2_nand2_1

* trim code complements
xinvert0 t0_bar t0 vdd vss sg13g2_inv_1
xinvert1 t1_bar t1 vdd vss sg13g2_inv_1
xinvert2 t2_bar t2 vdd vss sg13g2_inv_1
xinvert3 t3_bar t3 vdd vss sg13g2_inv_1
xinvert4 t4_bar t4 vdd vss sg13g2_inv_1
xinvert5 t5_bar t5 vdd vss sg13g2_inv_1
xinvert6 t6_bar t6 vdd vss sg13g2_inv_1

* trim ladders
* Ladder p takes the offset-binary code (t6 inverted) and ladder n its complement, so their sum
* stays at the supply and the trim pair keeps one common mode through the major carry.
xendp ladder_p0 vss vss rhigh w=0.5u l=60u ; 2R, 200 kohm
xlegp0 t0 ladder_p0 vss rhigh w=0.5u l=60u ; 2R
xrungp0 ladder_p0 ladder_p1 vss rhigh w=0.5u l=30u ; R, 100 kohm
xlegp1 t1 ladder_p1 vss rhigh w=0.5u l=60u ; 2R
xrungp1 ladder_p1 ladder_p2 vss rhigh w=0.5u l=30u ; R
xlegp2 t2 ladder_p2 vss rhigh w=0.5u l=60u ; 2R
xrungp2 ladder_p2 ladder_p3 vss rhigh w=0.5u l=30u ; R
xlegp3 t3 ladder_p3 vss rhigh w=0.5u l=60u ; 2R
xrungp3 ladder_p3 ladder_p4 vss rhigh w=0.5u l=30u ; R
xlegp4 t4 ladder_p4 vss rhigh w=0.5u l=60u ; 2R
xrungp4 ladder_p4 ladder_p5 vss rhigh w=0.5u l=30u ; R
xlegp5 t5 ladder_p5 vss rhigh w=0.5u l=60u ; 2R
xrungp5 ladder_p5 ladder_p6 vss rhigh w=0.5u l=30u ; R
xlegp6 t6_bar ladder_p6 vss rhigh w=0.5u l=60u ; 2R
xendn ladder_n0 vss vss rhigh w=0.5u l=60u ; 2R
xlegn0 t0_bar ladder_n0 vss rhigh w=0.5u l=60u ; 2R
xrungn0 ladder_n0 ladder_n1 vss rhigh w=0.5u l=30u ; R
xlegn1 t1_bar ladder_n1 vss rhigh w=0.5u l=60u ; 2R
xrungn1 ladder_n1 ladder_n2 vss rhigh w=0.5u l=30u ; R
xlegn2 t2_bar ladder_n2 vss rhigh w=0.5u l=60u ; 2R
xrungn2 ladder_n2 ladder_n3 vss rhigh w=0.5u l=30u ; R
xlegn3 t3_bar ladder_n3 vss rhigh w=0.5u l=60u ; 2R
xrungn3 ladder_n3 ladder_n4 vss rhigh w=0.5u l=30u ; R
xlegn4 t4_bar ladder_n4 vss rhigh w=0.5u l=60u ; 2R
xrungn4 ladder_n4 ladder_n5 vss rhigh w=0.5u l=30u ; R
xlegn5 t5_bar ladder_n5 vss rhigh w=0.5u l=60u ; 2R
xrungn5 ladder_n5 ladder_n6 vss rhigh w=0.5u l=30u ; R
xlegn6 t6 ladder_n6 vss rhigh w=0.5u l=60u ; 2R

* trim pair gates
* A positive code raises trim_n against trim_p, which steers current to drain_p and raises the
* input level at which q turns high.
xsplitp ladder_p6 trim_n vss rhigh w=0.5u l=30u ; R, ladder p sets the gate on the n side
xsplitn ladder_n6 trim_p vss rhigh w=0.5u l=30u ; R
xshuntp trim_n vss vss rhigh w=0.5u l=20u ; with xsplitp, a quarter of the ladder output
xshuntn trim_p vss vss rhigh w=0.5u l=20u ; matches xshuntp
xsteadyp trim_p vss cap_cmim w=8u l=8u ; 96 fF against the comparator's kick
xsteadyn trim_n vss cap_cmim w=8u l=8u ; matches xsteadyp
.ends loiva_sampler
