* Loiva output clock buffer
.subckt loiva_buf inp inn vbn ckp ckn vdd vss

* input coupling, top plate on the tank
xcap_in_p inp cml_gate_p cap_cmim w=4.1u l=4.1u $ 25 fF, tank sees about 7 fF a side
xcap_in_n inn cml_gate_n cap_cmim w=4.1u l=4.1u $ 25 fF, tank sees about 7 fF a side

* gate bias near 1.0 V
xres_bias_top vdd cml_bias vss rhigh w=0.5u l=7u $ 21 kohm, about 10 uA in the divider
xres_bias_bottom cml_bias vss vss rhigh w=0.5u l=35u $ 104 kohm, sets 0.83 vdd
xres_gate_p cml_gate_p cml_bias vss rhigh w=0.5u l=20u $ 60 kohm, high-pass near 80 MHz
xres_gate_n cml_gate_n cml_bias vss rhigh w=0.5u l=20u $ 60 kohm, high-pass near 80 MHz

* CML stage
xcml_p cml_out_p cml_gate_p cml_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ small gate keeps the tank load low
xcml_n cml_out_n cml_gate_n cml_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ small gate keeps the tank load low
xcml_tail cml_tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 20 units, about 0.49 mA since wide fingers mirror high
xres_load_p vdd cml_out_p vss rppd w=1u l=4.37u $ 1.2 kohm, 0.6 V when fully switched
xres_load_n vdd cml_out_n vss rppd w=1u l=4.37u $ 1.2 kohm, 0.6 V when fully switched

* first gain stage
xcap_amp1_p cml_out_p amp1_gate_p cap_cmim w=6.32u l=6.32u $ 60 fF
xcap_amp1_n cml_out_n amp1_gate_n cap_cmim w=6.32u l=6.32u $ 60 fF
xres_amp1_fb_p amp1_gate_p amp1_out_p vss rhigh w=0.5u l=20u $ 60 kohm, gate biased at its own drain
xres_amp1_fb_n amp1_gate_n amp1_out_n vss rhigh w=0.5u l=20u $ 60 kohm, gate biased at its own drain
xamp1_p amp1_out_p amp1_gate_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ about 0.3 mA at 0.62 V
xamp1_n amp1_out_n amp1_gate_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ about 0.3 mA at 0.62 V
xres_amp1_load_p vdd amp1_out_p vss rppd w=1u l=7.47u $ 2 kohm
xres_amp1_load_n vdd amp1_out_n vss rppd w=1u l=7.47u $ 2 kohm

* second gain stage
xcap_amp2_p amp1_out_p amp2_gate_p cap_cmim w=5.77u l=5.77u $ 50 fF
xcap_amp2_n amp1_out_n amp2_gate_n cap_cmim w=5.77u l=5.77u $ 50 fF
xres_amp2_fb_p amp2_gate_p amp2_out_p vss rhigh w=0.5u l=20u $ 60 kohm, gate biased at its own drain
xres_amp2_fb_n amp2_gate_n amp2_out_n vss rhigh w=0.5u l=20u $ 60 kohm, gate biased at its own drain
xamp2_p amp2_out_p amp2_gate_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ about 0.35 mA at 0.7 V
xamp2_n amp2_out_n amp2_gate_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ about 0.35 mA at 0.7 V
xres_amp2_load_p vdd amp2_out_p vss rppd w=1u l=5.15u $ 1.4 kohm
xres_amp2_load_n vdd amp2_out_n vss rppd w=1u l=5.15u $ 1.4 kohm

* self-biased inverter
xcap_inv1_p amp2_out_p inv1_in_p cap_cmim w=8.16u l=8.16u $ 100 fF
xcap_inv1_n amp2_out_n inv1_in_n cap_cmim w=8.16u l=8.16u $ 100 fF
xres_inv1_fb_p inv1_in_p inv1_out_p vss rhigh w=0.5u l=8u $ 24 kohm, input sits at the trip point
xres_inv1_fb_n inv1_in_n inv1_out_n vss rhigh w=0.5u l=8u $ 24 kohm, input sits at the trip point
xinv1_nmos_p inv1_out_p inv1_in_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fanout 2 into the predriver
xinv1_pmos_p inv1_out_p inv1_in_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS for equal edges
xinv1_nmos_n inv1_out_n inv1_in_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fanout 2 into the predriver
xinv1_pmos_n inv1_out_n inv1_in_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS for equal edges

* predriver
xinv2_nmos_p drive_p inv1_out_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ fanout 1.7 into the output stage
xinv2_pmos_p drive_p inv1_out_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ twice the NMOS for equal edges
xinv2_nmos_n drive_n inv1_out_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ fanout 1.7 into the output stage
xinv2_pmos_n drive_n inv1_out_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ twice the NMOS for equal edges

* output stage
* The output inverter is AC coupled with its input biased from its own output, so the
* average of ckp and ckn is held at the trip point and the duty cycle stays near 50 %.
xcap_out_p drive_p out_gate_p cap_cmim w=12.9u l=12.9u $ 250 fF, five times the gate
xcap_out_n drive_n out_gate_n cap_cmim w=12.9u l=12.9u $ 250 fF, five times the gate
xres_out_fb_p out_gate_p ckp vss rhigh w=0.5u l=8u $ 24 kohm, settles in a few ns
xres_out_fb_n out_gate_n ckn vss rhigh w=0.5u l=8u $ 24 kohm, settles in a few ns
xout_nmos_p ckp out_gate_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 40 ps edges into 100 fF at tt
xout_pmos_p ckp out_gate_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ twice the NMOS for equal edges
xout_nmos_n ckn out_gate_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 40 ps edges into 100 fF at tt
xout_pmos_n ckn out_gate_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ twice the NMOS for equal edges

.ends loiva_buf
