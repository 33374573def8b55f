* Output buffer drive into 100 fF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/loiva_buf.sp

.param vdd=1.2
.param fclk=6.0g vtank=1.0 rtank=100 ctank=1.4p
* The shunt capacitor drops the tank swing about 5.4 times at 6 GHz, so the
* sources are scaled up to give vtank peak to peak across inp and inn.
.param vsource={vtank/4*sqrt(1+(2*3.14159265*fclk*rtank*ctank)**2)}
.csparam fclk={fclk}
.csparam supply={vdd}

* tank stand-in
vtank_p source_p 0 dc 0.6 sin(0.6 {vsource} {fclk} 0 0 0)
vtank_n source_n 0 dc 0.6 sin(0.6 {vsource} {fclk} 0 0 180)
rtank_p source_p tank_p {rtank}
rtank_n source_n tank_n {rtank}
ctank_p tank_p 0 {ctank}
ctank_n tank_n 0 {ctank}
vsense_p tank_p inp 0
vsense_n tank_n inn 0

* bias diode
ibias 0 vbn 20u
xbias_diode vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vsupply vdd 0 {vdd}
xbuf inp inn vbn ckp ckn vdd 0 loiva_buf
cload_p ckp 0 100f
cload_n ckn 0 100f

.control
set num_threads=1
let period = 1/fclk
let tstep = period/200
let tsettle = 30e-9
let ncycles = 24
let tstart = tsettle
let tstop = tsettle + ncycles*period
let tend = tstop + 2*period
let vmid = supply/2
let vlow = 0.2*supply
let vhigh = 0.8*supply
let first = floor(tstart/tstep + 0.5)
let last = first + ncycles*200 - 1
tran $&tstep $&tend 0 $&tstep

* swing, crossing, delay, supply
* The delay runs from a rising input crossing to the next rising output crossing,
* so it reads modulo one clock period.
meas tran ckp_max max v(ckp) from=$&tstart to=$&tstop
meas tran ckp_min min v(ckp) from=$&tstart to=$&tstop
meas tran ckn_max max v(ckn) from=$&tstart to=$&tstop
meas tran ckn_min min v(ckn) from=$&tstart to=$&tstop
meas tran t_in when v(inp)=v(inn) rise=1 td=$&tstart
meas tran t_out when v(ckp)=v(ckn) rise=1 td=$&t_in
meas tran vcross_rise find v(ckp) at=$&t_out
meas tran t_out_fall when v(ckp)=v(ckn) fall=1 td=$&t_in
meas tran vcross_fall find v(ckp) at=$&t_out_fall
meas tran i_supply avg i(vsupply) from=$&tstart to=$&tstop
meas tran tank_max max v(inp) from=$&tstart to=$&tstop
meas tran tank_min min v(inp) from=$&tstart to=$&tstop
let swing_ckp = ckp_max - ckp_min
let swing_ckn = ckn_max - ckn_min
let delay_ps = (t_out - t_in)*1e12
let power_mw = -i_supply*supply*1e3
let vtank_pp = 2*(tank_max - tank_min)
echo vtank_pp = $&vtank_pp
echo swing_ckp = $&swing_ckp
echo swing_ckn = $&swing_ckn
echo ckp_min = $&ckp_min
echo ckp_max = $&ckp_max
echo vcross_rise = $&vcross_rise
echo vcross_fall = $&vcross_fall
echo delay_ps = $&delay_ps
echo power_mw = $&power_mw

* 20 to 80 % edges, left unprinted when an output never spans them
let spans = (ckp_min lt vlow) & (ckp_max gt vhigh) & (ckn_min lt vlow) & (ckn_max gt vhigh)
if spans
  meas tran p_rise_low when v(ckp)=$&vlow rise=1 td=$&tstart
  meas tran p_rise_high when v(ckp)=$&vhigh rise=1 td=$&p_rise_low
  meas tran p_fall_high when v(ckp)=$&vhigh fall=1 td=$&tstart
  meas tran p_fall_low when v(ckp)=$&vlow fall=1 td=$&p_fall_high
  meas tran n_rise_low when v(ckn)=$&vlow rise=1 td=$&tstart
  meas tran n_rise_high when v(ckn)=$&vhigh rise=1 td=$&n_rise_low
  meas tran n_fall_high when v(ckn)=$&vhigh fall=1 td=$&tstart
  meas tran n_fall_low when v(ckn)=$&vlow fall=1 td=$&n_fall_high
  let rise_ckp_ps = (p_rise_high - p_rise_low)*1e12
  let fall_ckp_ps = (p_fall_low - p_fall_high)*1e12
  let rise_ckn_ps = (n_rise_high - n_rise_low)*1e12
  let fall_ckn_ps = (n_fall_low - n_fall_high)*1e12
  echo rise_ckp_ps = $&rise_ckp_ps
  echo fall_ckp_ps = $&fall_ckp_ps
  echo rise_ckn_ps = $&rise_ckn_ps
  echo fall_ckn_ps = $&fall_ckn_ps
else
  echo ckp or ckn does not span 20 to 80 % of the supply
end

* duty cycle and input capacitance over whole cycles
linearize v(ckp) v(ckn) v(inp) v(inn) i(vsense_p) i(vsense_n)
let high_p = v(ckp)[first,last] gt vmid
let high_n = v(ckn)[first,last] gt vmid
let duty_ckp = mean(high_p)
let duty_ckn = mean(high_n)
let phase = 2*pi*fclk*time[first,last]
let wave_cos = cos(phase)
let wave_sin = sin(phase)
let v_cos = mean(v(inp)[first,last]*wave_cos)
let v_sin = mean(v(inp)[first,last]*wave_sin)
let i_cos = mean(i(vsense_p)[first,last]*wave_cos)
let i_sin = mean(i(vsense_p)[first,last]*wave_sin)
let cin_inp_ff = 1e15*(i_cos*v_sin - i_sin*v_cos)/(v_cos*v_cos + v_sin*v_sin)/(2*pi*fclk)
let v_cos = mean(v(inn)[first,last]*wave_cos)
let v_sin = mean(v(inn)[first,last]*wave_sin)
let i_cos = mean(i(vsense_n)[first,last]*wave_cos)
let i_sin = mean(i(vsense_n)[first,last]*wave_sin)
let cin_inn_ff = 1e15*(i_cos*v_sin - i_sin*v_cos)/(v_cos*v_cos + v_sin*v_sin)/(2*pi*fclk)
echo duty_ckp = $&duty_ckp
echo duty_ckn = $&duty_ckn
echo cin_inp_ff = $&cin_inp_ff
echo cin_inn_ff = $&cin_inn_ff
.endc
.end
