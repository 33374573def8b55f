* Loiva pulse generator timing bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_pulsegen.sp
.include ../circuits/loiva_inj.sp
.include ../circuits/loiva_sampler.sp

* supply
vsupply vdd 0 {vdd}

* 250 MHz reference through 50 ohm and the SoC driver
vref refsource 0 pulse(0 {vdd} 3n 30p 30p 1.97n 4n)
rref refsource refin 50
vsoc vdd_soc 0 {vdd}
xrefdriver ref refin vdd_soc 0 sg13g2_buf_2

* reset released at 1 ns, enables on
vrstn rstn 0 pwl(0 0 1n 0 1.05n {vdd})
vinj inj_en 0 {vdd}
vsamp samp_en 0 {vdd}

* gate from the logic through its buffer, high for one clk62 cycle from the clk62 edge after the first
* sampling pulse, so the pulse before the second sampling pulse is skipped
vgate gate_source 0 pwl(0 0 13.8n 0 13.83n {vdd} 29.8n {vdd} 29.83n 0)
xgatebuffer gate gate_source vdd 0 sg13g2_buf_1
xpulsegen ref rstn inj_en gate samp_en pulse pulse_b trkc trkq dclk clk62 vdd 0 loiva_pulsegen

* injector and samplers on a locked tank
* Common mode, swing and phase are those of the tank at typical, with a zero crossing near the pulse centre.
vtankp outp 0 sin(0.45 0.2 6e9 1.166n 0 0)
vtankn outn 0 sin(0.45 -0.2 6e9 1.166n 0 0)
xinj outp outn pulse pulse_b 0 loiva_inj
xsamp outn outp trkc dclk 0 0 0 0 0 0 0 samp vdd 0 loiva_sampler
xquad outp outn trkq dclk 0 0 0 0 0 0 0 quad vdd 0 loiva_sampler

* the logic's clock input
xlogic clk62_b clk62 vdd 0 sg13g2_inv_1

* wire loads as in the top level
xwpulse pulse 0 cparasitic c=5f
xwpulseb pulse_b 0 cparasitic c=5f
xwtrkc trkc 0 cparasitic c=5f
xwtrkq trkq 0 cparasitic c=5f
xwdclk dclk 0 cparasitic c=5f
xwclk62 clk62 0 cparasitic c=10f
xwgate gate 0 cparasitic c=5f

.control
set num_threads=1
tran 1p 36n 0 1p

* threshold at half the supply
meas tran supply avg v(vdd) from=1n to=30n
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let failed = 0

* the comparator clock's second edge after reset, and the pulse before it
let dclk_rise = -1
let dclk_fall = -1
let dclk_next = -1
meas tran dclk_rise when v(dclk)=$&half rise=1
meas tran dclk_fall when v(dclk)=$&half fall=1
meas tran dclk_next when v(dclk)=$&half rise=2
if (dclk_rise < 0) | (dclk_fall < 0) | (dclk_next < 0)
  let failed = failed + 1
end
let window = dclk_rise - 400p

* pulse and front-end edges at that pulse
let pulse_rise = -1
let pulse_fall = -1
let pulse_peak = -1
let trkc_fall = -1
let trkq_fall = -1
let trkc_rise = -1
let trkc_high = -1
let trkc_low = -1
let pulse_b_fall = -1
meas tran pulse_rise when v(pulse)=$&half rise=1 td=$&window
meas tran pulse_fall when v(pulse)=$&half fall=1 td=$&window
meas tran pulse_peak max v(pulse) from=$&window to=$&dclk_rise
meas tran pulse_b_fall when v(pulse_b)=$&half fall=1 td=$&window
meas tran trkc_fall when v(trkc)=$&half fall=1 td=$&window
meas tran trkq_fall when v(trkq)=$&half fall=1 td=$&window
meas tran trkc_rise when v(trkc)=$&half rise=1 td=$&window
meas tran trkc_high when v(trkc)=$&high fall=1 td=$&window
meas tran trkc_low when v(trkc)=$&low fall=1 td=$&window
if (pulse_rise < 0) | (pulse_fall < 0) | (trkc_fall < 0) | (trkq_fall < 0) | (trkc_rise < 0)
  let failed = failed + 1
end
if (trkc_high < 0) | (trkc_low < 0) | (pulse_b_fall < 0)
  let failed = failed + 1
end

* logic clock
let clk_after = -1
let clk_later = -1
meas tran clk_after when v(clk62)=$&half rise=1 td=$&dclk_rise
let clk_start = clk_after + 1n
meas tran clk_later when v(clk62)=$&half rise=1 td=$&clk_start
if (clk_after < 0) | (clk_later < 0)
  let failed = failed + 1
end

* the skipped pulse and the gated sampling pulse after it
let skip_from = dclk_next - 4.6n
let skip_to = dclk_next - 3n
let before_from = skip_from - 4n
let gated_from = dclk_next - 600p
let fire_fall = -1
let skip_peak = -1
let skip_pulse_b_low = 99
let trkc_before = -1
let trkq_before = -1
let trkc_skip = -1
let trkq_skip = -1
let gated_rise = -1
let gated_fall = -1
let trkc_gated = -1
let trkq_gated = -1
meas tran skip_peak max v(pulse) from=$&skip_from to=$&skip_to
meas tran skip_pulse_b_low min v(pulse_b) from=$&skip_from to=$&skip_to
meas tran trkc_before when v(trkc)=$&half fall=1 td=$&before_from
meas tran trkq_before when v(trkq)=$&half fall=1 td=$&before_from
meas tran trkc_skip when v(trkc)=$&half fall=1 td=$&skip_from
meas tran trkq_skip when v(trkq)=$&half fall=1 td=$&skip_from
meas tran fire_fall when v(xpulsegen.fire)=$&half fall=1 td=$&before_from
meas tran gated_rise when v(pulse)=$&half rise=1 td=$&gated_from
meas tran gated_fall when v(pulse)=$&half fall=1 td=$&gated_from
meas tran trkc_gated when v(trkc)=$&half fall=1 td=$&gated_from
meas tran trkq_gated when v(trkq)=$&half fall=1 td=$&gated_from
if (skip_peak < 0) | (skip_pulse_b_low > 9) | (trkc_before < 0) | (trkq_before < 0) | (trkc_skip < 0)
  let failed = failed + 1
end
if (trkq_skip < 0) | (fire_fall < 0) | (gated_rise < 0) | (gated_fall < 0) | (trkc_gated < 0) | (trkq_gated < 0)
  let failed = failed + 1
end

* supply current over one sampling period
let idd = 0
let window_end = window + 16n
meas tran idd avg i(vsupply) from=$&window to=$&window_end

let width_ps = (pulse_fall - pulse_rise)*1e12
let centre = (pulse_rise + pulse_fall)/2
let pulse_b_lag_ps = (pulse_b_fall - pulse_rise)*1e12
let trkc_ps = (trkc_fall - centre)*1e12
let trkq_ps = (trkq_fall - centre)*1e12
let quad_gate_delay_ps = (trkq_fall - trkc_fall)*1e12
let trkc_slew = 0.6*supply/(trkc_low - trkc_high)*1e-9
let dclk_after_trkq_ps = (dclk_rise - trkq_fall)*1e12
let dclk_high_ns = (dclk_fall - dclk_rise)*1e9
let dclk_before_track_ps = (trkc_rise - dclk_fall)*1e12
let hold_ns = (trkc_rise - trkc_fall)*1e9
let sample_period_ns = (dclk_next - dclk_rise)*1e9
let clk62_period_ns = (clk_later - clk_after)*1e9
let clk62_after_dclk_ns = (clk_after - dclk_rise)*1e9
let trkc_skip_shift_ps = (trkc_skip - trkc_before - 4n)*1e12
let trkq_skip_shift_ps = (trkq_skip - trkq_before - 4n)*1e12
let fire_lead_ns = (trkc_skip - fire_fall)*1e9
let dclk_gated_shift_ps = (dclk_next - dclk_rise - 16n)*1e12
let clk62_gated_shift_ps = (clk_later - clk_after - 16n)*1e12
let gated_width_ps = (gated_fall - gated_rise)*1e12
let gated_centre = (gated_rise + gated_fall)/2
let gated_trkc_ps = (trkc_gated - gated_centre)*1e12
let gated_trkq_ps = (trkq_gated - gated_centre)*1e12
let supply_ua = -idd*1e6
let power_uw = supply_ua*supply
echo "failed_measures = $&failed"
echo "pulse_width_ps = $&width_ps"
echo "pulse_peak_v = $&pulse_peak"
echo "pulse_b_lag_ps = $&pulse_b_lag_ps"
echo "trkc_ps = $&trkc_ps"
echo "trkq_ps = $&trkq_ps"
echo "quad_gate_delay_ps = $&quad_gate_delay_ps"
echo "trkc_slew_mv_ps = $&trkc_slew"
echo "dclk_after_trkq_ps = $&dclk_after_trkq_ps"
echo "dclk_high_ns = $&dclk_high_ns"
echo "dclk_before_track_ps = $&dclk_before_track_ps"
echo "hold_ns = $&hold_ns"
echo "sample_period_ns = $&sample_period_ns"
echo "clk62_period_ns = $&clk62_period_ns"
echo "clk62_after_dclk_ns = $&clk62_after_dclk_ns"
echo "power_uw = $&power_uw"
echo "skip_pulse_peak_v = $&skip_peak"
echo "skip_pulse_b_low_v = $&skip_pulse_b_low"
echo "trkc_skip_shift_ps = $&trkc_skip_shift_ps"
echo "trkq_skip_shift_ps = $&trkq_skip_shift_ps"
echo "fire_lead_ns = $&fire_lead_ns"
echo "dclk_gated_shift_ps = $&dclk_gated_shift_ps"
echo "clk62_gated_shift_ps = $&clk62_gated_shift_ps"
echo "gated_width_ps = $&gated_width_ps"
echo "gated_trkc_ps = $&gated_trkc_ps"
echo "gated_trkq_ps = $&gated_trkq_ps"
.endc

.end
