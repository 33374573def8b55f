* Loiva output clock buffer
.subckt loiva_buf inp inn vbn ckp ckn vdd vss

* input coupling, top plate on the tank
xcap_in_p inp pair_gate_p cap_cmim w=5.16u l=5.16u $ 40 fF, the tank sees about 12 fF a side
xcap_in_n inn pair_gate_n cap_cmim w=5.16u l=5.16u $ 40 fF, the tank sees about 12 fF a side

* pair gate bias
xres_bias_top vdd pair_bias vss rhigh w=0.5u l=6u $ 18 kohm, with 51 kohm sets the gates near 0.74 of the supply
xres_bias_bottom pair_bias vss vss rhigh w=0.5u l=17u $ 51 kohm, 17 uA through the divider
xres_pair_gate_p pair_gate_p pair_bias vss rhigh w=0.5u l=6.7u $ 20 kohm, settles the gate within a few ns of start-up
xres_pair_gate_n pair_gate_n pair_bias vss rhigh w=0.5u l=6.7u $ 20 kohm, settles the gate within a few ns of start-up

* input pair
* Each side of the tank carries a common-mode second harmonic of 15 to 25 % of its swing, which moves the
* crossings of a single-ended stage and so the duty cycle. The tailed pair passes only the difference.
xpair_p pair_out_n pair_gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8 um for a low overdrive, so the tail keeps 0.16 V at ss
xpair_n pair_out_p pair_gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8 um for a low overdrive, so the tail keeps 0.16 V at ss
xtail tail vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 30 units of the bias diode, 0.6 mA
xres_pair_load_p vdd pair_out_p vss rppd w=1u l=5.5u $ 1.5 kohm, gain 1.8 at 6 GHz at ss
xres_pair_load_n vdd pair_out_n vss rppd w=1u l=5.5u $ 1.5 kohm, gain 1.8 at 6 GHz at ss

* coupling into the first gain stage
xcap_gain1_p pair_out_p gain1_gate_p cap_cmim w=8.16u l=8.16u $ 100 fF, ten times the gate
xcap_gain1_n pair_out_n gain1_gate_n cap_cmim w=8.16u l=8.16u $ 100 fF, ten times the gate

* first gain stage, gate biased at its own drain
xres_gain1_fb_p gain1_gate_p gain1_out_n vss rhigh w=0.5u l=6.7u $ 20 kohm, high-pass near 0.1 GHz with the stage's gain
xres_gain1_fb_n gain1_gate_n gain1_out_p vss rhigh w=0.5u l=6.7u $ 20 kohm, high-pass near 0.1 GHz with the stage's gain
xgain1_p gain1_out_n gain1_gate_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ about 0.33 mA at 0.7 V
xgain1_n gain1_out_p gain1_gate_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ about 0.33 mA at 0.7 V
xres_gain1_load_p vdd gain1_out_p vss rppd w=1u l=5.5u $ 1.5 kohm
xres_gain1_load_n vdd gain1_out_n vss rppd w=1u l=5.5u $ 1.5 kohm

* second gain stage, at the first stage's bias point
xgain2_p gain2_out_p gain1_out_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ same density as the first stage, so its drain sits near 0.64 V
xgain2_n gain2_out_n gain1_out_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ same density as the first stage, so its drain sits near 0.64 V
xres_gain2_load_p vdd gain2_out_p vss rppd w=1u l=5.5u $ 1.5 kohm
xres_gain2_load_n vdd gain2_out_n vss rppd w=1u l=5.5u $ 1.5 kohm

* self-biased inverter
xcap_inv1_p gain2_out_p inv1_in_p cap_cmim w=8.17u l=8.17u $ 100 fF, ten times the gate
xcap_inv1_n gain2_out_n inv1_in_n cap_cmim w=8.17u l=8.17u $ 100 fF, ten times the gate
xres_inv1_fb_p inv1_in_p inv1_out_p vss rhigh w=0.5u l=10u $ 33 kohm, input sits at the trip point
xres_inv1_fb_n inv1_in_n inv1_out_n vss rhigh w=0.5u l=10u $ 33 kohm, input sits at the trip point
xinv1_nmos_p inv1_out_p inv1_in_p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fanout 1, regains the swing at ss
xinv1_pmos_p inv1_out_p inv1_in_p vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 as=1.275p ad=0.7125p ps=8.86u pd=4.51u $ 1.5 times the NMOS puts the trip point at half the supply
xinv1_nmos_n inv1_out_n inv1_in_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fanout 1, regains the swing at ss
xinv1_pmos_n inv1_out_n inv1_in_n vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 as=1.275p ad=0.7125p ps=8.86u pd=4.51u $ 1.5 times the NMOS puts the trip point at half the supply

* inverter chain
xinv2_nmos_p inv2_out_p inv1_out_p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fanout 1.6
xinv2_pmos_p inv2_out_p inv1_out_p vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 as=1.275p ad=0.7125p ps=8.86u pd=4.51u $ 1.5 times the NMOS
xinv2_nmos_n inv2_out_n inv1_out_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ fanout 1.6
xinv2_pmos_n inv2_out_n inv1_out_n vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 as=1.275p ad=0.7125p ps=8.86u pd=4.51u $ 1.5 times the NMOS
xinv3_nmos_p inv3_out_p inv2_out_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the second coupling capacitor
xinv3_pmos_p inv3_out_p inv2_out_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 1.5 times the NMOS
xinv3_nmos_n inv3_out_n inv2_out_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the second coupling capacitor
xinv3_pmos_n inv3_out_n inv2_out_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 1.5 times the NMOS

* second self-biased inverter
* At ss each inverter of the chain only sustains about 80 % of the supply, and a long DC-coupled chain turns
* small rise and fall differences into a growing offset. Recentring here stops that before the last two stages.
xcap_inv4_p inv3_out_p inv4_in_p cap_cmim w=11.78u l=11.78u $ 208 fF, eight times the gate
xcap_inv4_n inv3_out_n inv4_in_n cap_cmim w=11.78u l=11.78u $ 208 fF, eight times the gate
xres_inv4_fb_p inv4_in_p inv4_out_p vss rhigh w=0.5u l=4.41u $ 15 kohm, time constant about 2 ns
xres_inv4_fb_n inv4_in_n inv4_out_n vss rhigh w=0.5u l=4.41u $ 15 kohm, time constant about 2 ns
xinv4_nmos_p inv4_out_p inv4_in_p vss vss sg13_lv_nmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u $ fanout 1.5
xinv4_pmos_p inv4_out_p inv4_in_p vdd vdd sg13_lv_pmos w=9.75u l=0.13u ng=4 as=2.584p ad=1.853p ps=16.74u pd=11.27u $ 1.5 times the NMOS
xinv4_nmos_n inv4_out_n inv4_in_n vss vss sg13_lv_nmos w=6.5u l=0.13u ng=4 as=1.723p ad=1.235p ps=11.87u pd=8.02u $ fanout 1.5
xinv4_pmos_n inv4_out_n inv4_in_n vdd vdd sg13_lv_pmos w=9.75u l=0.13u ng=4 as=2.584p ad=1.853p ps=16.74u pd=11.27u $ 1.5 times the NMOS

* predriver
xinv5_nmos_p drive_p inv4_out_p vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ fanout 1.6 into the output stage
xinv5_pmos_p drive_p inv4_out_p vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u $ 1.5 times the NMOS
xinv5_nmos_n drive_n inv4_out_n vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ fanout 1.6 into the output stage
xinv5_pmos_n drive_n inv4_out_n vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u $ 1.5 times the NMOS

* output stage
* The PMOS is 1.4 times the NMOS, not 1.5. Driven by a pure 0.45 V sine, the duty cycle with 1.5 ran from
* 49.9 % at tt to 54 % at ss and -40 C, and the lower ratio moves every corner down by 1 to 3 %.
xout_nmos_p ckp drive_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 92 % swing into 100 fF at ss from a pure 0.45 V sine
xout_pmos_p ckp drive_p vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=8 as=5.096p ad=4.256p ps=31.64u pd=25.44u $ 1.4 times the NMOS
xout_nmos_n ckn drive_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 92 % swing into 100 fF at ss from a pure 0.45 V sine
xout_pmos_n ckn drive_n vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=8 as=5.096p ad=4.256p ps=31.64u pd=25.44u $ 1.4 times the NMOS

.ends loiva_buf
