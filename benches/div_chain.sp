* Loiva band-search divider chain bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_div2.sp
.include ../circuits/loiva_div12.sp
.include ../circuits/loiva_div4.sp

* The operating point of the TSPC stages, whose dynamic nodes hang on
* leakage alone, needs more than the default 100 Newton steps at ff.
.option itl1=1000

* supplies, div2 on its own meter
vsupply vdd 0 {vdd}
vdiv2 vdd vdd_div2 0
vtspc en 0 {vdd}

* bias, 20 uA into the unit NMOS diode
iref vdd vbn 20u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_vbn vbn 0 cparasitic c=20f

* tank stand-in: sine sources through 100 ohm with 50 fF at each tank node,
* 0.2 V a side, the low end of the tank swing (0.8 V peak to peak differential)
vsp sp 0 sin(0.6 0.2 6e9 0 0 0) ac 0.5
vsn sn 0 sin(0.6 0.2 6e9 0 0 180) ac 0.5 180
rsp sp outp 100
rsn sn outn 100
csp outp 0 50f
csn outn 0 50f

* divider chain, meters on the tank inputs
vmp outp inp 0
vmn outn inn 0
xdiv2 inp inn vbn div3g vdd_div2 0 loiva_div2
xdiv12 div3g en div250 vdd 0 loiva_div12
xdiv4 div250 en div62 vdd 0 loiva_div4

* wire loads as in loiva_top, logic input on div62
xw_div3g div3g 0 cparasitic c=5f
xw_div250 div250 0 cparasitic c=5f
xw_div62 div62 0 cparasitic c=10f
xlogic div62b div62 vdd 0 sg13g2_inv_1

.control
set num_threads=1
op
let vsup = v(vdd)
setplot const
let vsup = op1.vsup
let vhalf = vsup/2
let div_errors = 0

* count: two div62 periods after the first edge, each 96 input periods, step T/50
foreach tenths 55 66 70
  let fin = $tenths*1e8
  let tstep = 1/fin/50
  let tstop = 460/fin
  let tcur = 100/fin
  alter @vsp[sin] = [ 0.6 0.2 $&fin 0 0 0 ]
  alter @vsn[sin] = [ 0.6 0.2 $&fin 0 0 180 ]
  tran $&tstep $&tstop 0 $&tstep
  * vectors are set again in the new tran plot
  let fin = $tenths*1e8
  let tstop = 460/fin
  let tcur = 100/fin
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran r2 when v(div62)=$&const.vhalf rise=2
  meas tran r3 when v(div62)=$&const.vhalf rise=3
  meas tran r4 when v(div62)=$&const.vhalf rise=4
  meas tran idiv2 avg i(vdiv2) from=$&tcur to=$&tstop
  let pmin = 0
  let pmax = 0
  if r2 gt 0 and r3 gt r2 and r4 gt r3
    let p1 = (r3-r2)*fin
    let p2 = (r4-r3)*fin
    let pmin = min(p1, p2)
    let pmax = max(p1, p2)
    let const.div_errors = const.div_errors + (abs(p1-96) gt 0.5) + (abs(p2-96) gt 0.5)
  else
    echo "error: fewer than four div62 edges at fin = $tenths x 100 MHz"
    let const.div_errors = const.div_errors + 2
  end
  let idiv2_ua = idiv2*1e6
  let pdiv2_mw = idiv2*const.vsup*1e3
  echo "periods_min_$tenths = $&pmin"
  echo "periods_max_$tenths = $&pmax"
  echo "div2_current_ua_$tenths = $&idiv2_ua"
  echo "div2_power_mw_$tenths = $&pdiv2_mw"
end
echo "div_errors = $&const.div_errors"

* small-signal input capacitance a side at rest
ac lin 1 6e9 6e9
let cin_rest_ff = imag(i(vmp)/v(inp))/(2*pi*6e9)*1e15
echo "cin_rest_ff = $&cin_rest_ff"

* large-signal capacitance a side at 6 GHz while dividing, step T/200,
* first with the TSPC stages running, then with them off
alter @vsp[sin] = [ 0.6 0.2 6e9 0 0 0 ]
alter @vsn[sin] = [ 0.6 0.2 6e9 0 0 180 ]
foreach tspc_on 1 0
  if $tspc_on = 0
    alter vtspc = 0
  end
  tran 0.8333p 6n 2n 0.8333p
  linearize v(inp) i(vmp)
  let ph = 2*pi*6e9*time
  let vre = 2*mean(v(inp)*cos(ph))
  let vim = -2*mean(v(inp)*sin(ph))
  let ire = 2*mean(i(vmp)*cos(ph))
  let iim = -2*mean(i(vmp)*sin(ph))
  let cin_ff = (iim*vre-ire*vim)/(vre*vre+vim*vim)/(2*pi*6e9)*1e15
  let vamp = sqrt(vre*vre+vim*vim)
  if $tspc_on = 1
    echo "cin_dividing_ff = $&cin_ff"
    echo "tank_amplitude_v = $&vamp"
  else
    echo "cin_dividing_tspc_off_ff = $&cin_ff"
  end
end
.endc

.end
