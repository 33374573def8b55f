* Loiva pulse generator

.subckt loiva_pulsegen ref rstn inj_en samp_en pulse sclk qclk clk62 vdd vss

* reference input
xrefbuf refn ref vdd vss sg13g2_inv_8
xedgep refd refn vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ drives three branches, about 150 fF
xedgen refd refn vss vss sg13_lv_nmos w=18u l=0.13u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u $ only the rising edge is timed

* pulse start
xstartp start_n refd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ resets between pulses
xstartn start_n refd vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ 15 ps fall into the driver's 110 fF

* pulse stop, the delay line
* The load capacitor on stop_n sets the pulse width, 44 ps at typical.
xstopp stop_n refd vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u $ resets between pulses
xstopn stop_n refd vss vss sg13_lv_nmos w=18u l=0.13u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u $ slower than the start inverter
xstopload vss stop_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 30 fF, trims the width
xgatenb stop stop_n gate_stack vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ holds stop low through the pulse
xgatene gate_stack inj_en vss vss sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u $ same as the stacked device
xgatepb stop stop_n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ 20 ps rise ends the pulse
xgatepe stop inj_en vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ inj_en low holds stop high

* injector driver
* A NOR of the two edges drives the injector gate, so the narrow pulse exists on this node alone.
xdrivepq drive_stack stop vdd vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ series pair lifts 125 fF in 15 ps
xdriveps pulse start_n drive_stack vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ same as its series partner
xdrivens pulse start_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds pulse low between edges
xdrivenq pulse stop vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ 18 ps fall ends the pulse

* centre tap
* A copy of the start inverter with a weaker pull-down falls half a pulse width after start_n, at every corner.
xcentrep centre_n refd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as the start inverter
xcentren centre_n refd vss vss sg13_lv_nmos w=15u l=0.13u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u $ about half of the start pull-down

* quadrature delay
xquadap quad_a centre_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ with the next stage, 39 ps
xquadan quad_a centre_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ resets between samples
xquadbp quad_n quad_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ as the start inverter
xquadbn quad_n quad_a vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ as the start inverter

* centre sampler clock, a replica of the injector driver
xsclkpq sclk_stack select_n vdd vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ replica
xsclkps sclk centre_n sclk_stack vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ replica
xsclkns sclk centre_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ replica
xsclknq sclk select_n vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ replica
xsclkload vss sclk vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ with the sampler's 15 fF, the injector gate

* quadrature sampler clock, the same replica
xqclkpq qclk_stack select_n vdd vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ replica
xqclkps qclk quad_n qclk_stack vdd sg13_lv_pmos w=84u l=0.13u ng=21 as=16.56p ad=16.56p ps=96.28u pd=96.28u $ replica
xqclkns qclk quad_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ replica
xqclknq qclk select_n vss vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ replica
xqclkload vss qclk vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ with the sampler's 15 fF, the injector gate

* divide by four
* The Johnson counter changes state on falling reference edges, 2 ns away from every pulse. Its four
* states are all in the cycle, so an asynchronous reset release can shift its phase but never stop it.
xcount1 q1 q1_n refn q2_n rstn vdd vss sg13g2_dfrbp_1
xcount2 q2 q2_n refn q1 rstn vdd vss sg13g2_dfrbp_1

* sampling select
* select_n is low from the falling reference edge before every fourth pulse to the one after it.
xselect select_a q1 q2_n samp_en vdd vss sg13g2_nand3_1
xselectb select_b select_a vdd vss sg13g2_inv_1
xselectc select_n select_b vdd vss sg13g2_inv_8

* logic clock
* clk62 rises 6 ns after each sampling edge and 10 ns before the next.
xclock clk62 q1 vdd vss sg13g2_inv_2

.ends loiva_pulsegen
