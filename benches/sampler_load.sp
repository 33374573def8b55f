* Tank sideband and frequency step from toggling sampler front ends
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_coil.sp
.include ../circuits/loiva_osc.sp
.include ../circuits/loiva_bank.sp
.include ../circuits/loiva_var.sp
.include ../circuits/loiva_sampler.sp

* band, tuning voltage and run
* toggle = 1 runs both front ends at 250 MHz with a decision every fourth pulse, 0 holds them
* tracking. The read window is eight whole reference periods after the start-up.
.param band=7 vtune=0.6 toggle=1
.param settle=6n reads=8 fref=250e6 step=0.8p
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param tstop={settle+reads/fref+0.2n}

* supply and enables
vsupply vdd 0 {vdd}
vosc osc_en 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

* bias diode
iref vbp 0 20u
xmbias vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* tuning voltage across the DAC pole capacitor
vdac dac 0 {vtune}
rdac dac vtune 100
cdac vtune 0 16p

* tank
xosc outp outn ctosc vbp osc_en vdd 0 loiva_osc
vtail ctosc ct 0
xcoil outp outn ct 0 loiva_coil
xbank outp outn b0 b1 b2 b3 vdd 0 loiva_bank
xvar outp outn vtune 0 loiva_var

* injector, divider and buffer inputs, then wiring
cloadp outp 0 10f
cloadn outn 0 10f
cwirep outp 0 10f
cwiren outn 0 10f

* front-end gates from 50 ohm with 8 ps edges, the quad one 40 ps later
* Idle holds both gates high, so both front ends track.
vcentre centre0 0 pulse({vdd} {vdd*(1-toggle)} 1n 8p 8p 1.4n {1/fref})
rcentre centre0 trkc 50
vquad quad0 0 pulse({vdd} {vdd*(1-toggle)} 1.04n 8p 8p 1.4n {1/fref})
rquad quad0 trkq 50
xwirec trkc 0 cparasitic c=5f
xwireq trkq 0 cparasitic c=5f

* comparator clock every fourth pulse, 150 ps after the hold for 1 ns
vclock clock0 0 pulse(0 {vdd*toggle} 1.11n 20p 20p 1n {4/fref})
xclock1 clock1 clock0 vdd 0 sg13g2_inv_4
xclock2 dclk clock1 vdd 0 sg13g2_inv_4

* samplers as wired in the top level, trim at zero
xsamp outn outp trkc dclk 0 0 0 0 0 0 0 samp vdd 0 loiva_sampler
xquad outp outn trkq dclk 0 0 0 0 0 0 0 quad vdd 0 loiva_sampler
xloads sampload samp vdd 0 sg13g2_inv_1
xloadq quadload quad vdd 0 sg13g2_inv_1

* start-up kick
.ic v(outp)=0.55 v(outn)=0.45

.csparam settle={settle} reads={reads} fref={fref} step={step} tstop={tstop}

.control
set num_threads=1
save outp outn
tran $&step $&tstop 0 $&step

* rising zero crossings over the read window, one an oscillator period
let vd = v(outp)-v(outn)
let first = -1
meas tran first when vd=0 rise=1 td=$&settle
if first < 0
  echo "error: no oscillation"
  quit 1
end
let times = vector(400)
let found = 0
let k = 1
let tend = settle + reads/fref
let tnow = first
while tnow lt tend
  let tnow = -1
  meas tran tnow when vd=0 rise=$&k td=$&settle
  if tnow lt 0
    break
  end
  if tnow lt tend
    let times[found] = tnow
    let found = found + 1
  end
  let k = k + 1
end

* frequency from a line through the crossings, and the 250 MHz part of what is left
let n = found
let last = times[n-1]
if last lt tend - 0.5e-9
  echo "error: the run ended before the read window"
  quit 1
end
let index = vector(n)
let t = times[0,n-1]
let mean_index = mean(index)
let mean_time = mean(t)
let period = mean((index-mean_index)*(t-mean_time))/mean((index-mean_index)^2)
let residual = t - mean_time - period*(index-mean_index)
let phase = 2*pi*fref*t
let in_phase = 2*mean(residual*cos(phase))
let quadrature = 2*mean(residual*sin(phase))
let deviation = sqrt(in_phase^2 + quadrature^2)
let freq_mhz = 1e-6/period
let theta = 2*pi*deviation/period
let sideband = 20*log10(theta/2 + 1e-12)
echo "crossings = $&n"
echo "freq_mhz = $&freq_mhz"
echo "sideband_dbc = $&sideband"
.endc
.end
