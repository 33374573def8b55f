* Loiva tuning DAC transfer

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_vdac.sp
.include ../circuits/loiva_var.sp

* supply
vsupply vdd 0 {vdd}

* vbp from the unit diode on a 20 uA reference with 10 MOhm source resistance
iiref vbp 0 20u
riref vbp 0 10meg
xdiode vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* code bits from the logic through kit buffers
vb0 a0 0 0
vb1 a1 0 0
vb2 a2 0 0
vb3 a3 0 0
vb4 a4 0 0
vb5 a5 0 0
vb6 a6 0 0
vb7 a7 0 0
xbuf0 d0 a0 vdd 0 sg13g2_buf_1
xbuf1 d1 a1 vdd 0 sg13g2_buf_1
xbuf2 d2 a2 vdd 0 sg13g2_buf_1
xbuf3 d3 a3 vdd 0 sg13g2_buf_1
xbuf4 d4 a4 vdd 0 sg13g2_buf_1
xbuf5 d5 a5 vdd 0 sg13g2_buf_1
xbuf6 d6 a6 vdd 0 sg13g2_buf_1
xbuf7 d7 a7 vdd 0 sg13g2_buf_1

xdac d0 d1 d2 d3 d4 d5 d6 d7 vtune vbp vdd 0 loiva_vdac

* varactor load with the tank held at its common mode, and the wire
vtank tank 0 0.6
xvar tank tank vtune 0 loiva_var
xw_vtune vtune 0 cparasitic c=10f

* small-signal probe for the output pole, no dc current
iprobe 0 vtune dc 0 ac 1

.control
set num_threads=1
let vdd_val = @vsupply[dc]
let codes = vector(18)
compose codes values 0 1 2 15 16 17 31 32 63 64 127 128 191 192 239 240 254 255
let nc = length(codes)
let vt = vector(nc)
let k = 0
while k < nc
  let c = codes[k]
  let b = 0
  while b < 8
    let half = floor(c / 2)
    let level = (c - 2 * half) * vdd_val
    alter vb$&b dc = $&level
    let c = half
    let b = b + 1
  end
  op
  let vt[k] = v(vtune)
  let code = codes[k]
  let vnow = v(vtune)
  echo "vtune_$&code = $&vnow"
  let k = k + 1
end
let lsb_mv = (vt[17] - vt[0]) / 255 * 1000
let dnl_0 = (vt[1] - vt[0]) / lsb_mv * 1000 - 1
let dnl_15 = (vt[4] - vt[3]) / lsb_mv * 1000 - 1
let dnl_31 = (vt[7] - vt[6]) / lsb_mv * 1000 - 1
let dnl_63 = (vt[9] - vt[8]) / lsb_mv * 1000 - 1
let dnl_127 = (vt[11] - vt[10]) / lsb_mv * 1000 - 1
let dnl_191 = (vt[13] - vt[12]) / lsb_mv * 1000 - 1
let dnl_239 = (vt[15] - vt[14]) / lsb_mv * 1000 - 1
let dnl_254 = (vt[17] - vt[16]) / lsb_mv * 1000 - 1
print lsb_mv dnl_0 dnl_15 dnl_31 dnl_63 dnl_127 dnl_191 dnl_239 dnl_254

* output pole and noise at codes 0, 128 and 255
* The output impedance has a shelf below the 50 kHz corner of the unit gate
* filter, so the pole is read against the plateau at 200 kHz.
option sparse
foreach code 0 128 255
  let c = $code
  let b = 0
  while b < 8
    let half = floor(c / 2)
    let level = (c - 2 * half) * vdd_val
    alter vb$&b dc = $&level
    let c = half
    let b = b + 1
  end
  destroy all
  ac dec 50 1k 100meg
  meas ac zmid find vm(vtune) at=200k
  let zcorner = zmid / sqrt(2)
  meas ac fcorner when vm(vtune)=zcorner fall=last
  let pole_mhz = fcorner / 1e6
  echo "pole_mhz_$code = $&pole_mhz"
  destroy all
  noise v(vtune) iprobe dec 20 1k 100meg
  setplot noise1
  let f1m = frequency[60]
  let n1m = onoise_spectrum[60] * 1e9
  echo "noise_at_hz = $&f1m"
  echo "noise_1mhz_nv_$code = $&n1m"
  destroy all
  noise v(vtune) iprobe dec 20 10k 100meg
  setplot noise2
  let n10k = onoise_total * 1e6
  echo "noise_10k_100meg_uv_$code = $&n10k"
end
.endc

.end
