* Loiva pulse generator

.subckt loiva_pulsegen ref rstn inj_en gate samp_en pulse pulse_b trkc trkq dclk clk62 vdd vss

* reference input
xrefbuf refn ref vdd vss sg13g2_inv_16
xedgep refd refn vdd vdd sg13_lv_pmos w=79.2u l=0.13u ng=20 as=16.24p ad=15.05p ps=95.32u pd=86.8u $ drives the start, stop, centre and quadrature branches
xedgen refd refn vss vss sg13_lv_nmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ only the rising edge is timed

* pulse start
xstartp start_n refd vdd vdd sg13_lv_pmos w=35.2u l=0.13u ng=9 as=7.275p ad=7.275p ps=42.83u pd=42.83u $ resets between pulses
xstartn start_n refd vss vss sg13_lv_nmos w=66u l=0.13u ng=16 as=13.78p ad=12.54p ps=80.93u pd=72.08u $ fast fall into the 185 um driver PMOS

* pulse stop, the delay line
* The load on stop_n sets the pulse width.
xstopp stop_n refd vdd vdd sg13_lv_pmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ resets between pulses
xstopn stop_n refd vss vss sg13_lv_nmos w=39.6u l=0.13u ng=10 as=8.712p ad=7.524p ps=51.92u pd=43.4u $ slower than the start inverter
xstopload vss stop_n vss vss sg13_lv_nmos w=53u l=0.13u ng=13 as=10.68p ad=10.68p ps=62.32u pd=62.32u $ trims the width, 38 ps at typical
xgatenb stop stop_n gate_stack vss sg13_lv_nmos w=44u l=0.13u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u $ holds stop low through the pulse
xgatene gate_stack inj_en vss vss sg13_lv_nmos w=44u l=0.13u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u $ same as the stacked device
xgatepb stop stop_n vdd vdd sg13_lv_pmos w=79.2u l=0.13u ng=20 as=16.24p ad=15.05p ps=95.32u pd=86.8u $ fast rise ends the pulse
xgatepe stop inj_en vdd vdd sg13_lv_pmos w=79.2u l=0.13u ng=20 as=16.24p ad=15.05p ps=95.32u pd=86.8u $ inj_en low holds stop high

* injector driver
xdrivepq drive_stack stop vdd vdd sg13_lv_pmos w=184.8u l=0.13u ng=46 as=36.32p ad=35.11p ps=210.9u pd=202.3u $ series pair lifts the switch and the dummy inverter, about 260 fF
xdriveps pulse start_n drive_stack vdd sg13_lv_pmos w=184.8u l=0.13u ng=46 as=36.32p ad=35.11p ps=210.9u pd=202.3u $ same as its series partner
xdrivehold pulse refn vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ holds the switch's gate through the second half of the period against the tank's common mode; refn falls one stage before start_n, so it never fights the pull-up
xdrivenq pulse stop vss vss sg13_lv_nmos w=66u l=0.13u ng=16 as=13.78p ad=12.54p ps=80.93u pd=72.08u $ fast fall ends the pulse

* complementary drive of the injector's dummies
* pulse_b must never lead the pulse, so it is the pulse inverted rather than a gate of the earlier edges.
xcompp pulse_b pulse vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ lifts the two dummy gates, about 90 fF
xcompn pulse_b pulse vss vss sg13_lv_nmos w=56u l=0.13u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ pulse_b falls 17 ps after pulse rises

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
