* Sampler offset, delay, kickback and energy
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_sampler.sp

* Fourteen 62.5 MHz decisions search the input offset by successive
* approximation: after each decision an integrator steps the differential
* input down when q is high and up when it is low, halving the step every
* cycle. Three more decisions then sit 2 mV either side of the result for the
* delay, kickback and energy figures. Kickback is the charge through an input
* pin in the nanosecond after each clock edge, and in its first 300 ps.
.param vcm=0.6 period=16n first=1n step1=128m ncycles=14 over=2m
.param decay={0.693147/period} wopen={first+2n} wclose={first+3n}
.param area={(exp(-decay*wopen)-exp(-decay*wclose))/decay}
.param istep={step1*1p/area} tfreeze={first+(ncycles-1)*period+4n}
.param e15={first+ncycles*period} e16={e15+period} e17={e16+period}

vsup vdd 0 {vdd}
vdrive drive 0 {vdd}

* search integrator
vwindow window 0 pulse(0 1 {wopen} 10p 10p {wclose-wopen-10p} {period})
bsearch 0 search i={v(window)*(v(q)>vdd/2 ? -1 : 1)*istep*exp(-decay*time)*(time<tfreeze ? 1 : 0)}
csearch search 0 1p
rsearch search 0 1e15
vtoggle toggle 0 pwl(0 0 {e15-period/2} 0 {e15-period/2+0.5n} {-over} {e16-period/2} {-over}
+ {e16-period/2+0.5n} {over} {e17-period/2} {over} {e17-period/2+0.5n} {-over})

* tank side as a source behind its parallel loss, 1.4 pF a side
binp sourcep 0 v={vcm+(v(search)+v(toggle))/2}
binn sourcen 0 v={vcm-(v(search)+v(toggle))/2}
rtankp sourcep tankp 190
ctankp tankp 0 1.4p
vkickp tankp inp 0
rtankn sourcen tankn 190
ctankn tankn 0 1.4p
vkickn tankn inn 0

* clock through kit inverters, 25 ps edges at the pin
vclock clock0 0 pulse(0 {vdd} {first-70p} 40p 40p {period/2-40p} {period})
xclock1 clock1 clock0 drive 0 sg13g2_inv_4
xclock2 clockd clock1 drive 0 sg13g2_inv_4
vclk clockd clk 0

* trim code 0 through kit buffers
vcode code 0 0
xtrim0 t0 code drive 0 sg13g2_buf_1
xtrim1 t1 code drive 0 sg13g2_buf_1
xtrim2 t2 code drive 0 sg13g2_buf_1
xtrim3 t3 code drive 0 sg13g2_buf_1
xtrim4 t4 code drive 0 sg13g2_buf_1
xtrim5 t5 code drive 0 sg13g2_buf_1
xtrim6 t6 code drive 0 sg13g2_buf_1

xsampler inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd 0 loiva_sampler

* logic flip-flop input and wire
xload qload q drive 0 sg13g2_inv_1
cwire q 0 5f

.param tstop={e17+period/2+1.5n} tsearch={e15-2n} halfvdd={vdd/2}
.csparam tstop={tstop} tsearch={tsearch} halfvdd={halfvdd} e16={e16} e17={e17}
.csparam period={period} supply={vdd} rise16={ncycles+2} rise17={ncycles+3}

.control
set num_threads=1
tran 20p $&tstop
let reset16 = e16+period/2-50p
let reset16end = reset16+1n
let reset17 = e17+period/2-50p
let reset17end = reset17+1n
let e16end = e16+1n
let e17end = e17+1n
let e16early = e16+300p
let e17early = e17+300p
let settle16 = e16-0.5n
let settle17 = e17-0.5n
let search_end = -1e3
let delay_rise = -1
let delay_fall = -1
let charge_clk = 1
let supply_charge = 1
meas tran search_end find v(search) at=$&tsearch
meas tran delay_rise trig v(clk) val=$&halfvdd rise=$&rise16 targ v(q) val=$&halfvdd rise=1 td=$&e16
meas tran delay_fall trig v(clk) val=$&halfvdd rise=$&rise17 targ v(q) val=$&halfvdd fall=1 td=$&e17
meas tran kickp16 integ i(vkickp) from=$&e16 to=$&e16end
meas tran kickn16 integ i(vkickn) from=$&e16 to=$&e16end
meas tran kickp17 integ i(vkickp) from=$&e17 to=$&e17end
meas tran kickn17 integ i(vkickn) from=$&e17 to=$&e17end
meas tran earlyp16 integ i(vkickp) from=$&e16 to=$&e16early
meas tran earlyp17 integ i(vkickp) from=$&e17 to=$&e17early
meas tran resetp16 integ i(vkickp) from=$&reset16 to=$&reset16end
meas tran resetp17 integ i(vkickp) from=$&reset17 to=$&reset17end
meas tran charge_clk integ i(vclk) from=$&settle16 to=$&e16early
meas tran supply_charge integ i(vsup) from=$&settle16 to=$&settle17
if search_end < -1e2
  echo "sampler_offset: search measure failed"
  quit 1
end
if delay_rise < 0
  echo "sampler_offset: rising delay measure failed"
  quit 1
end
if delay_fall < 0
  echo "sampler_offset: falling delay measure failed"
  quit 1
end
if supply_charge > 0
  echo "sampler_offset: supply charge measure failed"
  quit 1
end
let offset = 1000*search_end
let offset_abs = abs(offset)
let delay = 1e12*max(delay_rise, delay_fall)
let kick = 1e15*max(max(abs(kickp16), abs(kickn16)), max(abs(kickp17), abs(kickn17)))
let kick_early = 1e15*max(abs(earlyp16), abs(earlyp17))
let kick_reset = 1e15*max(abs(resetp16), abs(resetp17))
let kick_diff = 0.5e15*max(abs(kickp16-kickn16), abs(kickp17-kickn17))
let clk_cap = 1e15*charge_clk/supply
let energy = -1e15*supply_charge*supply
echo "offset_mv = $&offset_abs"
echo "offset_signed_mv = $&offset"
echo "delay_ps = $&delay"
echo "kickback_fc = $&kick"
echo "kickback_early_fc = $&kick_early"
echo "kickback_reset_fc = $&kick_reset"
echo "kickback_diff_fc = $&kick_diff"
echo "clk_cap_ff = $&clk_cap"
echo "energy_fj = $&energy"
.endc
.end
