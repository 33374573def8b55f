* Logic cosim smoke bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.temp 27

vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising at the inverter output at 10 ns + k x 16 ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)
rclk clk_src clk_in 200 $ driver impedance
xclk clk clk_in vdd vss sg13g2_inv_1
cclk clk 0 5f $ clock tree stub

* reset released at 5 ns, tracking from 50 ns
vrstn rstn 0 pwl(0 0 5n 0 5.1n {vdd})
vtrack track_en 0 pwl(0 0 50n 0 50.1n {vdd})

* samp quad: 1 0, 0 1 (e = 1), then 1 1, 0 0 (e = 0)
vsamp samp 0 pwl(0 {vdd} 226n {vdd} 226.2n 0 418n 0 418.2n {vdd} 610n {vdd} 610.2n 0)
vquad quad 0 pwl(0 0 226n 0 226.2n {vdd} 610n {vdd} 610.2n 0)

* presets: band 10, dac 90, trim 69, enables 10111, no half code
ain [ clk rstn samp quad track_en vdd vss vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vss
+ vdd vss vdd vdd vss vdd vdd vdd vss ]
+ [ d_clk d_rstn d_samp d_quad d_track_en d_preset_band3 d_preset_band2 d_preset_band1
+ d_preset_band0 d_preset_dac7 d_preset_dac6 d_preset_dac5 d_preset_dac4 d_preset_dac3 d_preset_dac2
+ d_preset_dac1 d_preset_dac0 d_preset_trim6 d_preset_trim5 d_preset_trim4 d_preset_trim3
+ d_preset_trim2 d_preset_trim1 d_preset_trim0 d_preset_en4 d_preset_en3 d_preset_en2 d_preset_en1
+ d_preset_en0 d_preset_half ] to_digital
* One threshold, since the two-state Verilator shim drops unknown inputs.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
alogic [ d_clk d_rstn d_samp d_quad d_track_en d_preset_band3 d_preset_band2 d_preset_band1
+ d_preset_band0 d_preset_dac7 d_preset_dac6 d_preset_dac5 d_preset_dac4 d_preset_dac3 d_preset_dac2
+ d_preset_dac1 d_preset_dac0 d_preset_trim6 d_preset_trim5 d_preset_trim4 d_preset_trim3
+ d_preset_trim2 d_preset_trim1 d_preset_trim0 d_preset_en4 d_preset_en3 d_preset_en2 d_preset_en1
+ d_preset_en0 d_preset_half ]
+ [ d_band3 d_band2 d_band1 d_band0 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_trim6
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tspc_en d_samp_en d_inj_en d_osc_en d_bias_en
+ d_integ7 d_integ6 d_integ5 d_integ4 d_integ3 d_integ2 d_integ1 d_integ0 ] logic_model
.model logic_model d_cosim simulation="../build/cosim/loiva_cosim.so" delay=100p $ about a kit flip-flop clock to Q

* outputs
aout [ d_band3 d_band2 d_band1 d_band0 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tspc_en d_samp_en d_inj_en d_osc_en
+ d_bias_en d_integ7 d_integ6 d_integ5 d_integ4 d_integ3 d_integ2 d_integ1 d_integ0 ]
+ [ a_band3 a_band2 a_band1 a_band0 a_dac7 a_dac6 a_dac5 a_dac4 a_dac3 a_dac2 a_dac1 a_dac0 a_trim6
+ a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_tspc_en a_samp_en a_inj_en a_osc_en a_bias_en
+ a_integ7 a_integ6 a_integ5 a_integ4 a_integ3 a_integ2 a_integ1 a_integ0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
* kit buffers on every output
xb_band3 band3 a_band3 vdd vss sg13g2_buf_1
xb_band2 band2 a_band2 vdd vss sg13g2_buf_1
xb_band1 band1 a_band1 vdd vss sg13g2_buf_1
xb_band0 band0 a_band0 vdd vss sg13g2_buf_1
xb_dac7 dac7 a_dac7 vdd vss sg13g2_buf_1
xb_dac6 dac6 a_dac6 vdd vss sg13g2_buf_1
xb_dac5 dac5 a_dac5 vdd vss sg13g2_buf_1
xb_dac4 dac4 a_dac4 vdd vss sg13g2_buf_1
xb_dac3 dac3 a_dac3 vdd vss sg13g2_buf_1
xb_dac2 dac2 a_dac2 vdd vss sg13g2_buf_1
xb_dac1 dac1 a_dac1 vdd vss sg13g2_buf_1
xb_dac0 dac0 a_dac0 vdd vss sg13g2_buf_1
xb_trim6 trim6 a_trim6 vdd vss sg13g2_buf_1
xb_trim5 trim5 a_trim5 vdd vss sg13g2_buf_1
xb_trim4 trim4 a_trim4 vdd vss sg13g2_buf_1
xb_trim3 trim3 a_trim3 vdd vss sg13g2_buf_1
xb_trim2 trim2 a_trim2 vdd vss sg13g2_buf_1
xb_trim1 trim1 a_trim1 vdd vss sg13g2_buf_1
xb_trim0 trim0 a_trim0 vdd vss sg13g2_buf_1
xb_tspc_en tspc_en a_tspc_en vdd vss sg13g2_buf_1
xb_samp_en samp_en a_samp_en vdd vss sg13g2_buf_1
xb_inj_en inj_en a_inj_en vdd vss sg13g2_buf_1
xb_osc_en osc_en a_osc_en vdd vss sg13g2_buf_1
xb_bias_en bias_en a_bias_en vdd vss sg13g2_buf_1
xb_integ7 integ7 a_integ7 vdd vss sg13g2_buf_1
xb_integ6 integ6 a_integ6 vdd vss sg13g2_buf_1
xb_integ5 integ5 a_integ5 vdd vss sg13g2_buf_1
xb_integ4 integ4 a_integ4 vdd vss sg13g2_buf_1
xb_integ3 integ3 a_integ3 vdd vss sg13g2_buf_1
xb_integ2 integ2 a_integ2 vdd vss sg13g2_buf_1
xb_integ1 integ1 a_integ1 vdd vss sg13g2_buf_1
xb_integ0 integ0 a_integ0 vdd vss sg13g2_buf_1
c_band3 band3 0 2f $ about one kit inverter input
c_band2 band2 0 2f $ about one kit inverter input
c_band1 band1 0 2f $ about one kit inverter input
c_band0 band0 0 2f $ about one kit inverter input
c_dac7 dac7 0 2f $ about one kit inverter input
c_dac6 dac6 0 2f $ about one kit inverter input
c_dac5 dac5 0 2f $ about one kit inverter input
c_dac4 dac4 0 2f $ about one kit inverter input
c_dac3 dac3 0 2f $ about one kit inverter input
c_dac2 dac2 0 2f $ about one kit inverter input
c_dac1 dac1 0 2f $ about one kit inverter input
c_dac0 dac0 0 2f $ about one kit inverter input
c_trim6 trim6 0 2f $ about one kit inverter input
c_trim5 trim5 0 2f $ about one kit inverter input
c_trim4 trim4 0 2f $ about one kit inverter input
c_trim3 trim3 0 2f $ about one kit inverter input
c_trim2 trim2 0 2f $ about one kit inverter input
c_trim1 trim1 0 2f $ about one kit inverter input
c_trim0 trim0 0 2f $ about one kit inverter input
c_tspc_en tspc_en 0 2f $ about one kit inverter input
c_samp_en samp_en 0 2f $ about one kit inverter input
c_inj_en inj_en 0 2f $ about one kit inverter input
c_osc_en osc_en 0 2f $ about one kit inverter input
c_bias_en bias_en 0 2f $ about one kit inverter input
c_integ7 integ7 0 2f $ about one kit inverter input
c_integ6 integ6 0 2f $ about one kit inverter input
c_integ5 integ5 0 2f $ about one kit inverter input
c_integ4 integ4 0 2f $ about one kit inverter input
c_integ3 integ3 0 2f $ about one kit inverter input
c_integ2 integ2 0 2f $ about one kit inverter input
c_integ1 integ1 0 2f $ about one kit inverter input
c_integ0 integ0 0 2f $ about one kit inverter input

.control
set num_threads=1
* d_cosim opens its library relative to the working directory.
cd $inputdir
tran 1n 850n 0 50p
meas tran t_dac_valid when v(dac6)=0.6 rise=1
let dac_valid_ps = t_dac_valid*1e12
echo "dac_valid_ps = $&dac_valid_ps"
* readings on a 1 ns grid, index = time in ns
linearize
let vth = 0.6
let dac_code =
+ (v(dac7) gt vth)*128 + (v(dac6) gt vth)*64 + (v(dac5) gt vth)*32 + (v(dac4) gt vth)*16 +
+ (v(dac3) gt vth)*8 + (v(dac2) gt vth)*4 + (v(dac1) gt vth)*2 + (v(dac0) gt vth)*1
let integ_low =
+ (v(integ7) gt vth)*128 + (v(integ6) gt vth)*64 + (v(integ5) gt vth)*32 + (v(integ4) gt vth)*16 +
+ (v(integ3) gt vth)*8 + (v(integ2) gt vth)*4 + (v(integ1) gt vth)*2 + (v(integ0) gt vth)*1
let band_code =
+ (v(band3) gt vth)*8 + (v(band2) gt vth)*4 + (v(band1) gt vth)*2 + (v(band0) gt vth)*1
let trim_code =
+ (v(trim6) gt vth)*64 + (v(trim5) gt vth)*32 + (v(trim4) gt vth)*16 + (v(trim3) gt vth)*8 +
+ (v(trim2) gt vth)*4 + (v(trim1) gt vth)*2 + (v(trim0) gt vth)*1
let enables = (v(tspc_en) gt vth)*16 + (v(samp_en) gt vth)*8 + (v(inj_en) gt vth)*4 + (v(osc_en) gt vth)*2
+ + (v(bias_en) gt vth)
* t = 0 is the operating point
let dac_op = dac_code[0]
let outputs_high_op = (v(band3)[0] gt vth) + (v(band2)[0] gt vth) + (v(band1)[0] gt vth) +
+ (v(band0)[0] gt vth) + (v(dac7)[0] gt vth) + (v(dac6)[0] gt vth) + (v(dac5)[0] gt vth) +
+ (v(dac4)[0] gt vth) + (v(dac3)[0] gt vth) + (v(dac2)[0] gt vth) + (v(dac1)[0] gt vth) +
+ (v(dac0)[0] gt vth) + (v(trim6)[0] gt vth) + (v(trim5)[0] gt vth) + (v(trim4)[0] gt vth) +
+ (v(trim3)[0] gt vth) + (v(trim2)[0] gt vth) + (v(trim1)[0] gt vth) + (v(trim0)[0] gt vth) +
+ (v(tspc_en)[0] gt vth) + (v(samp_en)[0] gt vth) + (v(inj_en)[0] gt vth) + (v(osc_en)[0] gt vth) +
+ (v(bias_en)[0] gt vth) + (v(integ7)[0] gt vth) + (v(integ6)[0] gt vth) + (v(integ5)[0] gt vth) +
+ (v(integ4)[0] gt vth) + (v(integ3)[0] gt vth) + (v(integ2)[0] gt vth) + (v(integ1)[0] gt vth) +
+ (v(integ0)[0] gt vth)
let dac_before_clock = dac_code[5]
let band_read = band_code[5]
let trim_read = trim_code[5]
let enables_read = enables[5]
echo "dac_op = $&dac_op"
echo "outputs_high_op = $&outputs_high_op"
echo "dac_before_clock = $&dac_before_clock"
echo "band_read = $&band_read"
echo "trim_read = $&trim_read"
echo "enables_read = $&enables_read"
* one reading a clock, 12 ns after each rising edge
let down_10 = 0
let down_01 = 0
let up_11 = 0
let up_00 = 0
let step_errors = 0
let dac_low = 255
let dac_high = 0
let k = 1
while k < 52
  let now = 22 + 16*k
  let before = now - 16
  let edge_prev = now - 28
  let delta = integ_low[now] - integ_low[before]
  if delta gt 127
    let delta = delta - 256
  end
  if delta lt -128
    let delta = delta + 256
  end
  let e_prev = (v(samp)[edge_prev] gt vth) ne (v(quad)[edge_prev] gt vth)
  let expected = 0
  if now - 12 gt 50
    let expected = 1 - 2*e_prev
  end
  if delta ne expected
    let step_errors = step_errors + 1
  end
  if expected ne 0
    let sq = 2*(v(samp)[edge_prev] gt vth) + (v(quad)[edge_prev] gt vth)
    if sq eq 2
      let down_10 = down_10 + (delta eq -1)
    end
    if sq eq 1
      let down_01 = down_01 + (delta eq -1)
    end
    if sq eq 3
      let up_11 = up_11 + (delta eq 1)
    end
    if sq eq 0
      let up_00 = up_00 + (delta eq 1)
    end
    if dac_code[now] lt dac_low
      let dac_low = dac_code[now]
    end
    if dac_code[now] gt dac_high
      let dac_high = dac_code[now]
    end
  end
  let k = k + 1
end
echo "steps_down_samp1_quad0 = $&down_10"
echo "steps_down_samp0_quad1 = $&down_01"
echo "steps_up_samp1_quad1 = $&up_11"
echo "steps_up_samp0_quad0 = $&up_00"
echo "step_errors = $&step_errors"
echo "dac_low = $&dac_low"
echo "dac_high = $&dac_high"
.endc

.end
