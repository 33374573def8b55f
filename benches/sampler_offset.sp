* Sampler offset, delay, kickback and energy
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_sampler.sp

* Fourteen 62.5 MHz decisions run a successive approximation of the input
* offset: after each decision an integrator steps the differential input down
* when q is high and up when it is low, halving the step every cycle. Four
* more decisions then alternate 2 mV either side of the result for the
* delay, kickback and energy figures.
.param vcm=0.6 period=16n first=1n step1=128m ncycles=14 over=2m
.param decay={0.693147/period} wopen={first+2n} wclose={first+3n}
.param area={(exp(-decay*wopen)-exp(-decay*wclose))/decay}
.param istep={step1*1p/area} tfreeze={first+(ncycles-1)*period+4n}
.param e15={first+ncycles*period} e16={e15+period} e17={e16+period}

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* input search integrator
vwin win 0 pulse(0 1 {wopen} 10p 10p {wclose-wopen-10p} {period})
bsar 0 search i={v(win)*(v(q)>vdd/2 ? -1 : 1)*istep*exp(-decay*time)*(time<tfreeze ? 1 : 0)}
csearch search 0 1p
rsearch search 0 1e15
vtoggle toggle 0 pwl(0 0 {e15-6n} 0 {e15-5n} {-over} {e16-6n} {-over} {e16-5n} {over}
+ {e17-6n} {over} {e17-5n} {-over})

* tank side as a source behind its parallel loss with 1.4 pF a side
binp sourcep 0 v={vcm+(v(search)+v(toggle))/2}
binn sourcen 0 v={vcm-(v(search)+v(toggle))/2}
rtankp sourcep tankp 190
ctankp tankp 0 1.4p
vkickp tankp inp 0
rtankn sourcen tankn 190
ctankn tankn 0 1.4p
vkickn tankn inn 0

* clock through kit inverters
vclock clock0 0 pulse(0 {vdd} {first-60p} 40p 40p {period/2-40p} {period})
xclock1 clock1 clock0 vdrv 0 sg13g2_inv_1
xclock2 clk clock1 vdrv 0 sg13g2_inv_2

* trim code 0 through kit buffers
vcode code 0 0
xtrim0 t0 code vdrv 0 sg13g2_buf_1
xtrim1 t1 code vdrv 0 sg13g2_buf_1
xtrim2 t2 code vdrv 0 sg13g2_buf_1
xtrim3 t3 code vdrv 0 sg13g2_buf_1
xtrim4 t4 code vdrv 0 sg13g2_buf_1
xtrim5 t5 code vdrv 0 sg13g2_buf_1
xtrim6 t6 code vdrv 0 sg13g2_buf_1

xsampler inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd 0 loiva_sampler

* logic flip-flop input and wire
xload qload q vdrv 0 sg13g2_inv_1
cwire q 0 5f

.param tstop={e17+3n} tsearch={e15-2n} halfvdd={vdd/2}
.csparam tstop={tstop} tsearch={tsearch} halfvdd={halfvdd} e16={e16} e17={e17} period={period} supply={vdd}

.control
set num_threads=1
tran 20p $&tstop
meas tran search_end find v(search) at=$&tsearch
let reset16 = e16+period/2-50p
let reset16end = reset16+300p
let e16end = e16+300p
let e17end = e17+300p
let settle16 = e16-1n
let settle17 = e17-1n
meas tran delay_rise trig v(clk) val=$&halfvdd rise=16 targ v(q) val=$&halfvdd rise=1 td=$&e16
meas tran delay_fall trig v(clk) val=$&halfvdd rise=17 targ v(q) val=$&halfvdd fall=1 td=$&e17
meas tran kick_rise integ i(vkickp) from=$&e16 to=$&e16end
meas tran kick_fall integ i(vkickp) from=$&e17 to=$&e17end
meas tran kick_reset integ i(vkickp) from=$&reset16 to=$&reset16end
meas tran supply_charge integ i(vsup) from=$&settle16 to=$&settle17
let offset = 1000*search_end
let offset_abs = abs(offset)
let energy = -1e15*supply_charge*supply
let delay = 1e12*max(delay_rise, delay_fall)
let kick = 1e15*max(abs(kick_rise), abs(kick_fall))
let kickr = 1e15*abs(kick_reset)
echo "offset_mv = $&offset_abs"
echo "offset_signed_mv = $&offset"
echo "delay_ps = $&delay"
echo "kickback_fc = $&kick"
echo "kickback_reset_fc = $&kickr"
echo "energy_fj = $&energy"
.endc
.end
