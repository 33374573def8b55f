* Loiva top level
.subckt loiva_top ref iref rstn band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 bias_en osc_en inj_en samp_en tspc_en gate ckp ckn samp quad clk62 div62 vdd vss

* logic outputs into the analog through kit buffers
xb_band0 band0_b band0 vdd vss sg13g2_buf_1
xb_band1 band1_b band1 vdd vss sg13g2_buf_1
xb_band2 band2_b band2 vdd vss sg13g2_buf_1
xb_band3 band3_b band3 vdd vss sg13g2_buf_1
xb_dac0 dac0_b dac0 vdd vss sg13g2_buf_1
xb_dac1 dac1_b dac1 vdd vss sg13g2_buf_1
xb_dac2 dac2_b dac2 vdd vss sg13g2_buf_1
xb_dac3 dac3_b dac3 vdd vss sg13g2_buf_1
xb_dac4 dac4_b dac4 vdd vss sg13g2_buf_1
xb_dac5 dac5_b dac5 vdd vss sg13g2_buf_1
xb_dac6 dac6_b dac6 vdd vss sg13g2_buf_1
xb_dac7 dac7_b dac7 vdd vss sg13g2_buf_1
xb_trim0 trim0_b trim0 vdd vss sg13g2_buf_1
xb_trim1 trim1_b trim1 vdd vss sg13g2_buf_1
xb_trim2 trim2_b trim2 vdd vss sg13g2_buf_1
xb_trim3 trim3_b trim3 vdd vss sg13g2_buf_1
xb_trim4 trim4_b trim4 vdd vss sg13g2_buf_1
xb_trim5 trim5_b trim5 vdd vss sg13g2_buf_1
xb_trim6 trim6_b trim6 vdd vss sg13g2_buf_1
xb_bias_en bias_en_b bias_en vdd vss sg13g2_buf_1
xb_osc_en osc_en_b osc_en vdd vss sg13g2_buf_1
xb_inj_en inj_en_b inj_en vdd vss sg13g2_buf_1
xb_samp_en samp_en_b samp_en vdd vss sg13g2_buf_1
xb_tspc_en tspc_en_b tspc_en vdd vss sg13g2_buf_1
xb_gate gate_b gate vdd vss sg13g2_buf_1

* bias
xbias iref bias_en_b vbn vbp vdd vss loiva_bias

* tank
xcoil outp outn ct vss loiva_coil
xosc outp outn ct vbp osc_en_b vdd vss loiva_osc
xbank outp outn band0_b band1_b band2_b band3_b vdd vss loiva_bank
xvar outp outn vtune vss loiva_var
xvdac dac0_b dac1_b dac2_b dac3_b dac4_b dac5_b dac6_b dac7_b vtune vbp vdd vss loiva_vdac

* injection
xpulsegen ref rstn inj_en_b gate_b samp_en_b pulse pulse_b trkc trkq dclk clk62 vdd vss loiva_pulsegen
xinj outp outn pulse pulse_b vss loiva_inj

* samplers, centre with trim and quadrature untrimmed
* The centre sampler reads outn - outp. At either lock point of a fast oscillator the tank crosses zero
* before the pulse centre, so samp then differs from quad and e = samp XOR quad is 1, which steps the
* tracking code down.
xsamp outn outp trkc dclk trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b trim6_b samp vdd vss loiva_sampler
xquad outp outn trkq dclk vss vss vss vss vss vss vss quad vdd vss loiva_sampler

* band-search divider
xdiv2 outp outn vbn div3g vdd vss loiva_div2
xdiv12 div3g tspc_en_b div250 vdd vss loiva_div12
xdiv4 div250 tspc_en_b div62 vdd vss loiva_div4

* output buffer
xbuf outp outn vbn ckp ckn vdd vss loiva_buf

* estimated wire loads, each for wiring outside the drawn core (loiva_osc and loiva_bank carry their own)
xw_outp outp vss cparasitic c=10f $ tank bus from the drawn core to the coil, varactor and five loads
xw_outn outn vss cparasitic c=10f $ tank bus from the drawn core to the coil, varactor and five loads
xw_ct ct vss cparasitic c=5f $ centre-tap feed from the coil to the drawn core
xw_vtune vtune vss cparasitic c=10f $ DAC to varactor run
xw_vbn vbn vss cparasitic c=20f $ bias line across the block
xw_vbp vbp vss cparasitic c=20f $ bias line across the block
xw_pulse pulse vss cparasitic c=5f $ driver beside the injector
xw_pulse_b pulse_b vss cparasitic c=5f $ driver beside the injector
xw_trkc trkc vss cparasitic c=5f $ driver beside the samplers
xw_trkq trkq vss cparasitic c=5f $ driver beside the samplers
xw_dclk dclk vss cparasitic c=10f $ to both samplers
xw_clk62 clk62 vss cparasitic c=10f $ route to the logic
xw_samp samp vss cparasitic c=10f $ route to the logic
xw_quad quad vss cparasitic c=10f $ route to the logic
xw_div3g div3g vss cparasitic c=5f $ divider chain abutted
xw_div250 div250 vss cparasitic c=5f $ divider chain abutted
xw_div62 div62 vss cparasitic c=10f $ route to the logic
xw_band0_b band0_b vss cparasitic c=5f $ logic buffer to its block
xw_band1_b band1_b vss cparasitic c=5f $ logic buffer to its block
xw_band2_b band2_b vss cparasitic c=5f $ logic buffer to its block
xw_band3_b band3_b vss cparasitic c=5f $ logic buffer to its block
xw_dac0_b dac0_b vss cparasitic c=5f $ logic buffer to its block
xw_dac1_b dac1_b vss cparasitic c=5f $ logic buffer to its block
xw_dac2_b dac2_b vss cparasitic c=5f $ logic buffer to its block
xw_dac3_b dac3_b vss cparasitic c=5f $ logic buffer to its block
xw_dac4_b dac4_b vss cparasitic c=5f $ logic buffer to its block
xw_dac5_b dac5_b vss cparasitic c=5f $ logic buffer to its block
xw_dac6_b dac6_b vss cparasitic c=5f $ logic buffer to its block
xw_dac7_b dac7_b vss cparasitic c=5f $ logic buffer to its block
xw_trim0_b trim0_b vss cparasitic c=5f $ logic buffer to its block
xw_trim1_b trim1_b vss cparasitic c=5f $ logic buffer to its block
xw_trim2_b trim2_b vss cparasitic c=5f $ logic buffer to its block
xw_trim3_b trim3_b vss cparasitic c=5f $ logic buffer to its block
xw_trim4_b trim4_b vss cparasitic c=5f $ logic buffer to its block
xw_trim5_b trim5_b vss cparasitic c=5f $ logic buffer to its block
xw_trim6_b trim6_b vss cparasitic c=5f $ logic buffer to its block
xw_bias_en_b bias_en_b vss cparasitic c=5f $ logic buffer to its block
xw_osc_en_b osc_en_b vss cparasitic c=5f $ logic buffer to its block
xw_inj_en_b inj_en_b vss cparasitic c=5f $ logic buffer to its block
xw_samp_en_b samp_en_b vss cparasitic c=5f $ logic buffer to its block
xw_tspc_en_b tspc_en_b vss cparasitic c=5f $ logic buffer to its block
xw_gate_b gate_b vss cparasitic c=5f $ logic buffer to its block
.ends loiva_top
