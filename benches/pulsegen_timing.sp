* Loiva pulse generator timing bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_pulsegen.sp
.include ../circuits/loiva_inj.sp

* supply
vsupply vdd 0 {vdd}

* 250 MHz reference from 50 ohm with 50 ps edges
vref refsource 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
rref refsource ref 50

* reset released at 1 ns, enables on
vrstn rstn 0 pwl(0 0 1n 0 1.05n {vdd})
vinj inj_en 0 {vdd}
vsamp samp_en 0 {vdd}

xpulsegen ref rstn inj_en samp_en pulse sclk qclk clk62 vdd 0 loiva_pulsegen

* injector on a locked tank
* Common mode, swing and phase are those of the tank at typical, with a zero crossing at the pulse centre.
vtankp outp 0 sin(0.43 0.225 6e9 1.166n 0 0)
vtankn outn 0 sin(0.43 -0.225 6e9 1.166n 0 0)
xinj outp outn pulse 0 loiva_inj

* sampler clock pins and the logic's clock input
csclk sclk 0 15f
cqclk qclk 0 15f
cclk62 clk62 0 10f

* wire loads as in the top level
xwpulse pulse 0 cparasitic c=5f
xwsclk sclk 0 cparasitic c=5f
xwqclk qclk 0 cparasitic c=5f
xwclk62 clk62 0 cparasitic c=10f

.control
set num_threads=1
tran 1p 50n 0 1p

* threshold at half the supply
meas tran supply avg v(vdd) from=1n to=50n
let half = supply/2

* sampling edge, the second one after reset
let sclk_rise = -1
let sclk_next = -1
meas tran sclk_rise when v(sclk)=$&half rise=2
meas tran sclk_next when v(sclk)=$&half rise=3
let window = sclk_rise - 300p

* pulse at the sampling edge
let pulse_rise = -1
let pulse_fall = -1
let pulse_peak = -1
let qclk_rise = -1
let sclk_fall = -1
meas tran pulse_rise when v(pulse)=$&half rise=1 td=$&window
meas tran pulse_fall when v(pulse)=$&half fall=1 td=$&window
meas tran pulse_peak max v(pulse) from=$&window to=$&sclk_rise
meas tran qclk_rise when v(qclk)=$&half rise=1 td=$&window
meas tran sclk_fall when v(sclk)=$&half fall=1 td=$&sclk_rise

* logic clock around the sampling edge
let clk_after = -1
let clk_later = -1
meas tran clk_after when v(clk62)=$&half rise=1 td=$&sclk_rise
let clk_start = clk_after + 1n
meas tran clk_later when v(clk62)=$&half rise=1 td=$&clk_start

* supply current over one sampling period
let idd = -1
let window_end = window + 16n
meas tran idd avg i(vsupply) from=$&window to=$&window_end

let width_ps = (pulse_fall - pulse_rise)*1e12
let centre = (pulse_rise + pulse_fall)/2
let sclk_skew_ps = (sclk_rise - centre)*1e12
let qclk_delay_ps = (qclk_rise - sclk_rise)*1e12
let sclk_high_ps = (sclk_fall - sclk_rise)*1e12
let sample_period_ns = (sclk_next - sclk_rise)*1e9
let clk62_period_ns = (clk_later - clk_after)*1e9
let clk62_after_sample_ns = (clk_after - sclk_rise)*1e9
let clk62_before_sample_ns = clk62_period_ns - clk62_after_sample_ns
let supply_ua = -idd*1e6
let power_uw = supply_ua*supply
echo "pulse_width_ps = $&width_ps"
echo "pulse_peak_v = $&pulse_peak"
echo "sclk_skew_ps = $&sclk_skew_ps"
echo "qclk_delay_ps = $&qclk_delay_ps"
echo "sclk_high_ps = $&sclk_high_ps"
echo "sample_period_ns = $&sample_period_ns"
echo "clk62_period_ns = $&clk62_period_ns"
echo "clk62_after_sample_ns = $&clk62_after_sample_ns"
echo "clk62_before_sample_ns = $&clk62_before_sample_ns"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
