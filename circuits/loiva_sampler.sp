* Double-tail sampler with offset trim
.subckt loiva_sampler inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd vss
* q goes high when v(inp) > v(inn) at the rising edge of clk. A positive trim
* code raises that threshold. Everything resets while clk is low.

* clock
xclockn clock_bar clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; also sinks the latch, clock_bar stays under 0.2 V
xclockp clock_bar clk vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u ; reset edge, clk pin 13 fF in all

* first stage
xtail tail clock_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.06 V drop with both pairs conducting
xinputp drain_p inp tail vdd sg13_lv_pmos w=8u l=0.18u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2.6 mV pair sigma, longer than minimum against length spread
xinputn drain_n inn tail vdd sg13_lv_pmos w=8u l=0.18u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xinputp
xresetp drain_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears 20 fF in 100 ps
xresetn drain_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xresetp

* trim pair
* A second PMOS pair shares the first stage and its drains. Its gates sit near
* the tank common mode, apart by a fixed fraction of the trim DAC output, so a
* trim step is a voltage at the input rather than a ratio of device sizes.
xtrimp drain_p trim_sign trim_tail vdd sg13_lv_pmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; its mismatch counts 1.3 times at the input, 1.8 mV pair sigma
xtrimn drain_n trim_code trim_tail vdd sg13_lv_pmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matches xtrimp
xtrimtail tail trim_tail vss rppd w=1u l=1.25u ; 390 ohm, shares the pair current so its ends stay symmetric

* latch
* The latch nmos sources sit on clock_bar, so the latch starts with the first
* stage and not a clock inverter earlier, when mismatch alone would decide it.
xpullp latch_p drain_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; holds latch_p high until drain_p passes 0.5 V
xpulln latch_n drain_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches xpullp
xlatchpp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the high side
xlatchpn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xlatchpp
xlatchnp latch_p latch_n clock_bar vss sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 0.52 um2 against latch mismatch, 7.6 mV pair sigma
xlatchnn latch_n latch_p clock_bar vss sg13_lv_nmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xlatchnp

* trim DAC
* t0..t5 drive an R-2R ladder into trim_code and t6 drives trim_sign through R,
* so trim_code - trim_sign is 1.2 V x code / 64 in two's complement. Both nodes
* are pulled toward the tank common mode through 0.1 R, which scales that
* difference by 0.09 and centres the trim pair.
xend ladder0 vss vss rhigh w=0.5u l=147.2u ; 2R, 478 kohm
xleg0 t0 ladder0 vss rhigh w=0.5u l=147.2u ; 2R
xrung0 ladder0 ladder1 vss rhigh w=0.5u l=73.6u ; R, 239 kohm
xleg1 t1 ladder1 vss rhigh w=0.5u l=147.2u ; 2R
xrung1 ladder1 ladder2 vss rhigh w=0.5u l=73.6u ; R
xleg2 t2 ladder2 vss rhigh w=0.5u l=147.2u ; 2R
xrung2 ladder2 ladder3 vss rhigh w=0.5u l=73.6u ; R
xleg3 t3 ladder3 vss rhigh w=0.5u l=147.2u ; 2R
xrung3 ladder3 ladder4 vss rhigh w=0.5u l=73.6u ; R
xleg4 t4 ladder4 vss rhigh w=0.5u l=147.2u ; 2R
xrung4 ladder4 trim_code vss rhigh w=0.5u l=73.6u ; R
xleg5 t5 trim_code vss rhigh w=0.5u l=147.2u ; 2R
xsign t6 trim_sign vss rhigh w=0.5u l=73.6u ; R, same source resistance as the ladder
xcentrep trim_code common vss rhigh w=0.5u l=7.3u ; 0.1 R
xcentren trim_sign common vss rhigh w=0.5u l=7.3u ; 0.1 R
xsensep inp common vss rhigh w=0.5u l=5u ; 15 kohm, 30 kohm across the tank
xsensen inn common vss rhigh w=0.5u l=5u ; matches xsensep
xhold common vss cap_cmim w=5u l=5u ; 38 fF, filters the 12 GHz common mode
* The trim pair kicks both DAC nodes by the same charge at each edge. Large
* equal capacitors keep the two bumps equal; with 96 fF each the ladder's own
* capacitance left a 1 mV offset that changed with the code.
xsteadyp trim_code vss cap_cmim w=16u l=16u ; 384 fF
xsteadyn trim_sign vss cap_cmim w=16u l=16u ; 384 fF

* kickback
* As the first stage starts, its tail and drains rise and pull charge out of
* the inputs through the gates of the input pair. A PMOS from each input to
* clock_bar loses its channel on the same edge and returns the opposite
* charge, and it follows the input pair over the corners better than a fixed
* capacitor did.
xdummyp clock_bar inp clock_bar vdd sg13_lv_pmos w=6u l=0.18u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; three quarters of an input device
xdummyn clock_bar inn clock_bar vdd sg13_lv_pmos w=6u l=0.18u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matches xdummyp

* hold
* The inverters give both latch nodes the same load whatever q holds; an SR
* latch on the latch nodes themselves moved the threshold with its state.
xbufferp decide_p latch_p vdd vss sg13g2_inv_1
xbuffern decide_n latch_n vdd vss sg13g2_inv_1
xholdp q decide_p q_bar vdd vss sg13g2_nor2_2
xholdn q_bar decide_n q vdd vss sg13g2_nor2_2
.ends loiva_sampler
