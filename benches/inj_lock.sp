* Loiva injection lock range bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_coil.sp
.include ../circuits/loiva_osc.sp
.include ../circuits/loiva_bank.sp
.include ../circuits/loiva_var.sp
.include ../circuits/loiva_inj.sp
.include ../circuits/loiva_pulsegen.sp

* band code and tuning voltage, tank near 6.0 GHz at this corner
.param band=9
.param vtune=0.6
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}

* reference period
* 24 times the reference lies 40 to 100 MHz below the free-running tank, beyond any lock range,
* so the pulses walk through every phase of the tank.
.param tref=4.06n

* tank with its bias diode and the loads of samplers, divider, buffer and wiring
.subckt tank outp outn b0 b1 b2 b3 vtune vdd vss
xcoil outp outn ct vss loiva_coil
xosc outp outn ct vbp vdd vdd vss loiva_osc
xbank outp outn b0 b1 b2 b3 vdd vss loiva_bank
xvar outp outn vtune vss loiva_var
ibias vbp vss 20u
xdiode vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
cloadp outp vss 15f
cloadn outn vss 15f
xwirep outp vss cparasitic c=10f
xwiren outn vss cparasitic c=10f
.ends tank

* supply, band bits and tuning voltage
vsupply vdd 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vtun vtune 0 {vtune}

* injected tank, and a reference tank whose injector stays off
* Both start from the same state and run on the same time steps, so their phase difference
* changes only at the pulses.
xtank outp outn b0 b1 b2 b3 vtune vdd 0 tank
xinj outp outn pulse pulse_b 0 loiva_inj
xtankref refp refn b0 b1 b2 b3 vtune vdd 0 tank
xinjref refp refn 0 vdd 0 loiva_inj

* pulse generator from a 50 ohm reference, pulses from 10 ns
vref refsource 0 pulse(0 {vdd} 10n 50p 50p {tref/2-50p} {tref})
rref refsource ref 50
xpulsegen ref vdd vdd 0 vdd pulse pulse_b trkc trkq dclk clk62 vdd 0 loiva_pulsegen
ctrkc trkc 0 21f
ctrkq trkq 0 21f
cdclk dclk 0 16f
cclk62 clk62 0 10f
xwpulse pulse 0 cparasitic c=5f
xwpulseb pulse_b 0 cparasitic c=5f

* start-up kick
.ic v(outp)=0.55 v(outn)=0.45 v(refp)=0.55 v(refn)=0.45

.control
set num_threads=1
save outp outn refp refn pulse ref vdd
tran 0.83p 108n 0 0.83p
let vd = v(outp) - v(outn)
let vdref = v(refp) - v(refn)
let failed = 0

* supply, reference period and tank period
let supply = -1
let tfirst = -1
let tlast = -1
let za = -1
let zb = -1
meas tran supply avg v(vdd) from=1n to=10n
let half = supply/2
meas tran tfirst when v(ref)=$&half rise=1
meas tran tlast when v(ref)=$&half rise=21
meas tran za when vdref=0 rise=1 td=5n
meas tran zb when vdref=0 rise=401 td=5n
if (tfirst < 0) | (tlast < 0) | (za < 0) | (zb < 0)
  let failed = failed + 1
end
let period = (zb - za)/400
let reference = (tlast - tfirst)/20

* phase offset before every pulse and tank phase at its centre
let npulse = 23
let theta = vector(npulse)
let offset = vector(npulse + 1)
let k = 0
while k <= npulse
  let tedge = tfirst + k*reference
  let tbefore = tedge - 600p
  let z1 = -1
  meas tran z1 when vd=0 rise=1 td=$&tbefore
  let tnear = z1 - period/2
  let z2 = -1
  meas tran z2 when vdref=0 rise=1 td=$&tnear
  if (z1 < 0) | (z2 < 0)
    let failed = failed + 1
  end
  let offset[k] = z1 - z2
  if k < npulse
    let prise = -1
    let pfall = -1
    meas tran prise when v(pulse)=$&half rise=1 td=$&tedge
    meas tran pfall when v(pulse)=$&half fall=1 td=$&tedge
    if (prise < 0) | (pfall < prise)
      let failed = failed + 1
    end
    let cycles = ((prise + pfall)/2 - z1)/period
    let theta[k] = 2*pi*(cycles - floor(cycles))
  end
  let k = k + 1
end

* phase step of every pulse
let step = vector(npulse)
let k = 0
while k < npulse
  let shift = offset[k+1] - offset[k]
  let shift = shift - period*floor(shift/period + 0.5)
  let step[k] = -2*pi*shift/period
  let k = k + 1
end

* fit of a sin(2 theta) + b cos(2 theta) + c by least squares
let s = sin(2*theta)
let c = cos(2*theta)
let m11 = mean(s*s)
let m12 = mean(s*c)
let m13 = mean(s)
let m22 = mean(c*c)
let m23 = mean(c)
let r1 = mean(step*s)
let r2 = mean(step*c)
let r3 = mean(step)
let det = m11*(m22 - m23*m23) - m12*(m12 - m23*m13) + m13*(m12*m23 - m22*m13)
let fa = (r1*(m22 - m23*m23) - m12*(r2 - m23*r3) + m13*(r2*m23 - m22*r3))/det
let fb = (m11*(r2 - m23*r3) - r1*(m12 - m23*m13) + m13*(m12*r3 - r2*m13))/det
let fc = (m11*(m22*r3 - m23*r2) - m12*(m12*r3 - m13*r2) + r1*(m12*m23 - m22*m13))/det
let amplitude = sqrt(fa*fa + fb*fb)
let residual = sqrt(mean((step - fa*s - fb*c - fc)^2))

* lock range at the product's 250 MHz reference
let fref = 250e6
let range_up_mhz = fref*(amplitude - fc)/(2*pi)/1e6
let range_down_mhz = fref*(amplitude + fc)/(2*pi)/1e6
let step_up_mhz = -fref*vecmin(step)/(2*pi)/1e6
let step_down_mhz = fref*vecmax(step)/(2*pi)/1e6

* tank zero crossing against the pulse centre at the middle of the lock range
* The stable zero of a sin(2 theta) + b cos(2 theta) falls where 2 theta + atan2(b, a) = pi.
let psi = atan(fb/fa)
if fa < 0
  let psi = psi + pi
end
let null = (pi - psi)/2
let null = null - pi*floor(null/pi + 0.5)
let null_offset_ps = -null*period/(2*pi)*1e12

let tank_ghz = 1e-9/period
let reference_mhz = 1e-6/reference
let phase_step_rad = amplitude
let step_offset_rad = fc
echo "failed_measures = $&failed"
echo "tank_ghz = $&tank_ghz"
echo "reference_mhz = $&reference_mhz"
echo "phase_step_rad = $&phase_step_rad"
echo "step_offset_rad = $&step_offset_rad"
echo "fit_residual_rad = $&residual"
echo "range_up_mhz = $&range_up_mhz"
echo "range_down_mhz = $&range_down_mhz"
echo "step_up_mhz = $&step_up_mhz"
echo "step_down_mhz = $&step_down_mhz"
echo "null_offset_ps = $&null_offset_ps"
.endc

.end
