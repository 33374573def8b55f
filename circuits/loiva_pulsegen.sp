* Loiva pulse generator

.subckt loiva_pulsegen ref rstn inj_en inj_s0 inj_s1 inj_s2 inj_s3 samp_en pulse0 pulse_b0 pulse1 pulse_b1 pulse2 pulse_b2 pulse3 pulse_b3 trkc trkq dclk clk62 vdd vss

* reference input
xrefbuf refn ref vdd vss sg13g2_inv_16
xedgep refd refn vdd vdd sg13_lv_pmos w=79.2u l=0.13u ng=20 as=16.24p ad=15.05p ps=95.32u pd=86.8u $ drives the start, stop, centre and quadrature branches
xedgen refd refn vss vss sg13_lv_nmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ only the rising edge is timed

* pulse start
xstartp start_n refd vdd vdd sg13_lv_pmos w=35.2u l=0.13u ng=9 as=7.275p ad=7.275p ps=42.83u pd=42.83u $ resets between pulses
xstartn start_n refd vss vss sg13_lv_nmos w=66u l=0.13u ng=16 as=13.78p ad=12.54p ps=80.93u pd=72.08u $ fast fall into the slices' 188 um of driver PMOS

* pulse stop, the delay line
* The load on stop_n sets the pulse width.
xstopp stop_n refd vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ resets between pulses
xstopn stop_n refd vss vss sg13_lv_nmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ slower than the start inverter
xstopload vss stop_n vss vss sg13_lv_nmos w=53u l=0.13u ng=13 as=10.68p ad=10.68p ps=62.32u pd=62.32u $ trims the width, 38 ps at typical

* slice enables
* A slice drives its pulse while inj_en and its own enable are both high. The enables are static, so kit
* gates serve, and the timed edges pass none of them.
xslice0 en0 inj_en inj_s0 vdd vss sg13g2_and2_1
xslice1 en1 inj_en inj_s1 vdd vss sg13g2_and2_1
xslice2 en2 inj_en inj_s2 vdd vss sg13g2_and2_1
xslice3 en3 inj_en inj_s3 vdd vss sg13g2_and2_1

* pulse stop and injector driver, one last stage a slice
* Each slice's stages are its share (1, 1, 2 or 4 eighths) of the whole driver's, so all four slices together
* load stop_n, start_n and refn as the whole driver did, and each drives its share of the injector into its
* own gate node with the same edges. A slice that is off holds stop high, so its pull-up stays off and its
* stop pull-down holds its pulse low, and its complement, the pulse inverted, stays high.

* slice 0, an eighth, on whenever the injector is
xgatenb0 stop0 stop_n gate_stack0 vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.12p ad=1.12p ps=6.56u pd=6.56u $ holds stop low through the pulse; an eighth of the whole stage
xgatene0 gate_stack0 en0 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.12p ad=1.12p ps=6.56u pd=6.56u $ same as the stacked device
xgatepb0 stop0 stop_n vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 as=2.03p ad=1.881p ps=11.92u pd=10.85u $ fast rise ends the pulse
xgatepe0 stop0 en0 vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 as=2.03p ad=1.881p ps=11.92u pd=10.85u $ enable low holds stop high
xdrivepq0 drive_stack0 stop0 vdd vdd sg13_lv_pmos w=24.2u l=0.13u ng=6 as=4.756p ad=4.598p ps=27.62u pd=26.49u $ series pair lifts the slice's switch and dummy inverter, about 33 fF; 5 % above an eighth of the whole pair, as the few fingers' edges slow the short pulse, to a peak within 2 mV of slice 3's at typical
xdriveps0 pulse0 start_n drive_stack0 vdd sg13_lv_pmos w=24.2u l=0.13u ng=6 as=4.756p ad=4.598p ps=27.62u pd=26.49u $ same as its series partner
xdrivehold0 pulse0 refn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.1p ad=0.95p ps=6.55u pd=5.475u $ holds the switch's gate through the second half of the period against the tank's common mode; refn falls one stage before start_n, so it never fights the pull-up
xdrivenq0 pulse0 stop0 vss vss sg13_lv_nmos w=8.25u l=0.13u ng=2 as=1.723p ad=1.568p ps=10.12u pd=9.01u $ fast fall ends the pulse, and holds it low while the slice is off
xcompp0 pulse_b0 pulse0 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=1.48p ad=1.33p ps=8.74u pd=7.665u $ complement for the slice's two dummy gates, about 11 fF; pulse_b must never lead the pulse, so it is the pulse inverted
xcompn0 pulse_b0 pulse0 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=1.48p ad=1.33p ps=8.74u pd=7.665u $ pulse_b falls 17 ps after pulse rises

* slice 1, an eighth
xgatenb1 stop1 stop_n gate_stack1 vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.12p ad=1.12p ps=6.56u pd=6.56u $ as slice 0
xgatene1 gate_stack1 en1 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.12p ad=1.12p ps=6.56u pd=6.56u $ as slice 0
xgatepb1 stop1 stop_n vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 as=2.03p ad=1.881p ps=11.92u pd=10.85u $ as slice 0
xgatepe1 stop1 en1 vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=3 as=2.03p ad=1.881p ps=11.92u pd=10.85u $ as slice 0
xdrivepq1 drive_stack1 stop1 vdd vdd sg13_lv_pmos w=24.2u l=0.13u ng=6 as=4.756p ad=4.598p ps=27.62u pd=26.49u $ as slice 0
xdriveps1 pulse1 start_n drive_stack1 vdd sg13_lv_pmos w=24.2u l=0.13u ng=6 as=4.756p ad=4.598p ps=27.62u pd=26.49u $ as slice 0
xdrivehold1 pulse1 refn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.1p ad=0.95p ps=6.55u pd=5.475u $ as slice 0
xdrivenq1 pulse1 stop1 vss vss sg13_lv_nmos w=8.25u l=0.13u ng=2 as=1.723p ad=1.568p ps=10.12u pd=9.01u $ as slice 0
xcompp1 pulse_b1 pulse1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=1.48p ad=1.33p ps=8.74u pd=7.665u $ as slice 0
xcompn1 pulse_b1 pulse1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=1.48p ad=1.33p ps=8.74u pd=7.665u $ as slice 0

* slice 2, a quarter
xgatenb2 stop2 stop_n gate_stack2 vss sg13_lv_nmos w=11u l=0.13u ng=3 as=2.24p ad=2.24p ps=13.12u pd=13.12u $ twice slice 0's
xgatene2 gate_stack2 en2 vss vss sg13_lv_nmos w=11u l=0.13u ng=3 as=2.24p ad=2.24p ps=13.12u pd=13.12u $ twice slice 0's
xgatepb2 stop2 stop_n vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=5 as=4.06p ad=3.763p ps=23.83u pd=21.7u $ twice slice 0's
xgatepe2 stop2 en2 vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=5 as=4.06p ad=3.763p ps=23.83u pd=21.7u $ twice slice 0's
xdrivepq2 drive_stack2 stop2 vdd vdd sg13_lv_pmos w=47.3u l=0.13u ng=12 as=9.296p ad=8.986p ps=53.98u pd=51.78u $ 2 % above a quarter of the whole pair, to a peak within 6 mV of slice 3's at typical
xdriveps2 pulse2 start_n drive_stack2 vdd sg13_lv_pmos w=47.3u l=0.13u ng=12 as=9.296p ad=8.986p ps=53.98u pd=51.78u $ same as its series partner
xdrivehold2 pulse2 refn vss vss sg13_lv_nmos w=10u l=0.13u ng=3 as=2.2p ad=1.9p ps=13.1u pd=10.95u $ twice slice 0's
xdrivenq2 pulse2 stop2 vss vss sg13_lv_nmos w=16.5u l=0.13u ng=4 as=3.445p ad=3.135p ps=20.23u pd=18.02u $ twice slice 0's
xcompp2 pulse_b2 pulse2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=2.96p ad=2.66p ps=17.48u pd=15.33u $ twice slice 0's
xcompn2 pulse_b2 pulse2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=2.96p ad=2.66p ps=17.48u pd=15.33u $ twice slice 0's

* slice 3, a half
xgatenb3 stop3 stop_n gate_stack3 vss sg13_lv_nmos w=22u l=0.13u ng=6 as=4.48p ad=4.48p ps=26.24u pd=26.24u $ four times slice 0's
xgatene3 gate_stack3 en3 vss vss sg13_lv_nmos w=22u l=0.13u ng=6 as=4.48p ad=4.48p ps=26.24u pd=26.24u $ four times slice 0's
xgatepb3 stop3 stop_n vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=10 as=8.12p ad=7.525p ps=47.66u pd=43.4u $ four times slice 0's
xgatepe3 stop3 en3 vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=10 as=8.12p ad=7.525p ps=47.66u pd=43.4u $ four times slice 0's
xdrivepq3 drive_stack3 stop3 vdd vdd sg13_lv_pmos w=92.4u l=0.13u ng=24 as=18.16p ad=17.56p ps=105.5u pd=101.2u $ half the whole pair, the reference for the smaller slices' sizes
xdriveps3 pulse3 start_n drive_stack3 vdd sg13_lv_pmos w=92.4u l=0.13u ng=24 as=18.16p ad=17.56p ps=105.5u pd=101.2u $ same as its series partner
xdrivehold3 pulse3 refn vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=3.8p ps=26.2u pd=21.9u $ four times slice 0's
xdrivenq3 pulse3 stop3 vss vss sg13_lv_nmos w=33u l=0.13u ng=8 as=6.89p ad=6.27p ps=40.47u pd=36.04u $ four times slice 0's
xcompp3 pulse_b3 pulse3 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7 as=5.92p ad=5.32p ps=34.96u pd=30.66u $ four times slice 0's
xcompn3 pulse_b3 pulse3 vss vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.32p ps=34.96u pd=30.66u $ four times slice 0's

* centre tap
xcentrep centre_n refd vdd vdd sg13_lv_pmos w=35.2u l=0.13u ng=9 as=7.275p ad=7.275p ps=42.83u pd=42.83u $ as the start inverter
xcentren centre_n refd vss vss sg13_lv_nmos w=22u l=0.13u ng=6 as=5.28p ad=4.18p ps=32.21u pd=24.28u $ a third of the start pull-down, so trkc falls just after the pulse centre

* quadrature delay
xquadap quad_a centre_n vdd vdd sg13_lv_pmos w=52.8u l=0.13u ng=13 as=10.64p ad=10.64p ps=62.1u pd=62.1u $ with the next stage, 47 ps at typical
xquadan quad_a centre_n vss vss sg13_lv_nmos w=26.4u l=0.13u ng=7 as=5.582p ad=5.582p ps=33.13u pd=33.13u $ resets between pulses
xquadbp quad_n quad_a vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u $ only resets, so half the start inverter's; its lighter gate on quad_a brings the quad hold 5 ps sooner at ss
xquadbn quad_n quad_a vss vss sg13_lv_nmos w=66u l=0.13u ng=16 as=13.78p ad=12.54p ps=80.93u pd=72.08u $ as the start inverter

* centre hold
* The driver's pull-up alone, without its series partner, lifts hold_c with half the drain
* capacitance, so the last stage can give the front end a fast edge.
* hold_c rises with the pulse centre and falls after the falling reference edge, at every pulse.
xcp hold_c centre_n vdd vdd sg13_lv_pmos w=140u l=0.13u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u $ fast rise, its own drain most of its load
xcns hold_c centre_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds the node low between edges
xcnq hold_c refn c_release vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ ends the hold after the falling reference edge
xcnl c_release refn_late vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ stacked, so that it lets go before the next pulse
xtrkcn trkc hold_c vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ about 147 mV/ps into the front end's 21 fF at typical
xtrkcp trkc hold_c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small, so it barely fights the fall

* quadrature hold, the same stages
xqp hold_q quad_n vdd vdd sg13_lv_pmos w=140u l=0.13u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u $ fast rise, its own drain most of its load
xqns hold_q quad_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds the node low between edges
xqnq hold_q refn q_release vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ ends the hold after the falling reference edge
xqnl q_release refn_late vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ stacked, so that it lets go before the next pulse
xtrkqn trkq hold_q vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ as the centre stage
xtrkqp trkq hold_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as the centre stage

* divide by four
* The Johnson counter changes state on falling reference edges, 2 ns away from every pulse. Its four
* states are all in the cycle, so an asynchronous reset release can shift its phase but never stop it.
xcount1 q1 q1_n refn q2_n rstn vdd vss sg13g2_dfrbp_1
xcount2 q2 q2_n refn q1 rstn vdd vss sg13g2_dfrbp_1

* sampling select
* select is high from the falling reference edge before every fourth pulse to the one after it.
xselect select_n q1 q2_n samp_en vdd vss sg13g2_nand3_1
xselectb select select_n vdd vss sg13g2_inv_1

* comparator clock
* dclk rises after the quadrature hold and falls with the reference, 0.3 ns before the
* front ends track again, so that the comparators reset while the held voltage still stands.
xlate refn_late refn vdd vss sg13g2_dlygate4sd3_1
xdclka dclk_a hold_q select refd vdd vss sg13g2_and3_1
xdclkb dclk dclk_a vdd vss sg13g2_buf_2

* logic clock
* clk62 rises 6 ns after each sampling edge and 10 ns before the next.
xclock clk62 q1 vdd vss sg13g2_inv_2

.ends loiva_pulsegen
