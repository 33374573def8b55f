* Loiva tank oscillator bench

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

* band code, tuning voltage, extraction allowance a side
.param band=7
.param vtune=0.25
.param cextract=0

* band bits
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}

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
* The series resistance is far below the DAC's own, so the varactor charge moved at start-up settles within the run.
vdac dac 0 {vtune}
rdac dac vtune 100
cdac vtune 0 16p

* tank
xosc outp outn ctosc vbp osc_en vdd 0 loiva_osc
vtail ctosc ct 0
xcoil outp outn ct 0 loiva_coil
xbank outp outn b0 b1 b2 b3 vdd 0 loiva_bank
xvar outp outn vtune 0 loiva_var

* loads of injector, samplers, divider and buffer, then wiring
cloadp outp 0 25f
cloadn outn 0 25f
cwirep outp 0 10f
cwiren outn 0 10f
cextp outp 0 {cextract}
cextn outn 0 {cextract}

* start-up kick
.ic v(outp)=0.55 v(outn)=0.45

.control
set num_threads=1
save outp outn vtail#branch
tran 0.5p 8n 0 0.8p

* period over 16 cycles after start-up
let vd = v(outp)-v(outn)
let tfirst = -1
let tlast = -1
let vdmax = 0
let vdmin = 0
let vcm = 0
let itail = 0
meas tran tfirst when vd=0 rise=1 td=4n
meas tran tlast when vd=0 rise=17 td=4n
meas tran vdmax max vd from=4n to=8n
meas tran vdmin min vd from=4n to=8n
let vc = (v(outp)+v(outn))/2
meas tran vcm avg vc from=4n to=8n
meas tran itail avg vtail#branch from=4n to=8n
if tfirst > 0 and tlast > tfirst
  let freq_ghz = 16/(tlast-tfirst)/1e9
  let amp_mv = (vdmax-vdmin)/2*1000
  let cm_mv = vcm*1000
  let tail_ma = itail*1000
  echo "freq_ghz = $&freq_ghz"
  echo "amplitude_mv = $&amp_mv"
  echo "common_mode_mv = $&cm_mv"
  echo "tail_ma = $&tail_ma"
else
  echo "error: no oscillation"
end
.endc

.end
