* Sampler hold instant, switch time constant, trim range and decision delay
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_sampler.sp

* settings
* The hold instant is read from a 6 GHz tank, the decision delay from 5 mV of alternating sign, and
* the trim range from the offset searches of the sampler bench at the end codes.
.param vcm=0.43 amplitude=0.35 fosc=6e9 sine=0 zero=1n
.param period=2.5n first=1n step1=100m ncycles=11 probe=0
.param decay={0.693147/period} wopen={first+period+1.725n} wclose={first+period+2.025n}
.param area={(exp(-decay*wopen)-exp(-decay*wclose))/decay}
.param istep={step1*1p/area} tfreeze={first+(ncycles-1)*period+2.1n}
.param tsearch={tfreeze+0.1n} tsine={first+0.14n}

* supplies
vsup vdd 0 {vdd}
vdrive drive 0 {vdd}

* search integrator
venable enable 0 1
vwindow window 0 pulse(0 1 {wopen} 10p 10p {wclose-wopen-10p} {period})
bsearch 0 search i={v(enable)*v(window)*(v(q)>vdd/2 ? -1 : 1)*istep*exp(-decay*time)*(time<tfreeze ? 1 : 0)}
csearch search 0 1p
rsearch search 0 1e15

* tank side, 1.4 pF a side behind 20 ohm
* Either the searched 400 MHz cosine of the sampler bench, a fixed one of alternating sign for the
* decision delay, or a 6 GHz sine for the hold instant.
valternate alternate 0 pulse(-1 1 {first+period-600p} 20p 20p {period-20p} {2*period})
bdiff diff 0 v={time>0 ? (1-sine)*(v(search)+probe*v(alternate))*cos(2*pi*(time-first)/period) + sine*2*amplitude*sin(2*pi*fosc*(time-zero)) : 0}
binp sourcep 0 v={vcm+v(diff)/2}
binn sourcen 0 v={vcm-v(diff)/2}
vacp sourcep drivep dc 0 ac 1
rtankp drivep inp 20
ctankp inp 0 1.4p
rtankn sourcen inn 20
ctankn inn 0 1.4p

* track gate from 50 ohm with 8 ps edges, 150 mV/ps, falling at first + k period
* This stands for the last stage of the pulse generator, which is specified at that edge rate.
vtrack track0 0 pulse({vdd} 0 {first-4p} 8p 8p 1.4n {period})
rtrack track0 trk 50
xwiretrk trk 0 cparasitic c=5f

* comparator clock 150 ps after the hold for 1 ns, reset 250 ps before the track
vclock clock0 0 pulse(0 {vdd} {first+110p} 20p 20p 1n {period})
xclock1 clock1 clock0 drive 0 sg13g2_inv_4
xclock2 clk clock1 drive 0 sg13g2_inv_4

* trim code behind the output resistance of a logic buffer
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
rbit0 bit0 t0 2k
rbit1 bit1 t1 2k
rbit2 bit2 t2 2k
rbit3 bit3 t3 2k
rbit4 bit4 t4 2k
rbit5 bit5 t5 2k
rbit6 bit6 t6 2k

xsampler inp inn trk clk t0 t1 t2 t3 t4 t5 t6 q vdd 0 loiva_sampler

* logic flip-flop input and wire
xload qload q drive 0 sg13g2_inv_1
xwireq q 0 cparasitic c=5f

.csparam tsearch={tsearch} tfreeze={tfreeze} supply={vdd} first={first} period={period} tsine={tsine}

.control
set num_threads=1
set failed = 0

* switch time constant and tracking lag while tracking
* The product of on-resistance and hold capacitance is read from the switch's own transfer,
* couple over hold, at 1 GHz.
op
ac lin 1 1e9 1e9
let ratio = v(xsampler.couple_p)/v(xsampler.hold_p)
let rc = 1e12*imag(ratio)/(2*pi*1e9)
set rc_value = "$&rc"
ac dec 20 1e8 1e12
let gain = abs(v(xsampler.hold_p)/v(inp))
let gain0 = gain[0]
let f3db = -1
meas ac f3db when gain=gain0*0.7071 fall=1
if f3db < 0
  set failed = 1
end
let lag = 1e12/(2*pi*f3db)
set lag_value = "$&lag"
set gain_value = "$&gain0"

* hold instant against the falling trk edge
* A first run finds the trk edge and the tank delay behind its source. Two more place the tank
* zero crossing 25 ps before and 5 ps after the trk edge, a third at the interpolated instant, and
* the held difference is interpolated to zero between it and the bracket end of the other sign.
alterparam sine = 1
alterparam zero = 1n
reset
alter venable dc = 0
tran 2p 1.4n 0 2p
let trkmid = -1
let trk80 = -1
let trk20 = -1
let tankdiff = v(inp)-v(inn)
let cross0 = -1
meas tran trkmid when v(trk)=$&supply/2 fall=1
meas tran trk80 when v(trk)=$&supply*0.8 fall=1
meas tran trk20 when v(trk)=$&supply*0.2 fall=1
meas tran cross0 when tankdiff=0 rise=1 td=0.9n
if trkmid < 0 or trk20 < 0 or cross0 < 0
  set failed = 1
end
set trkmid_value = "$&trkmid"
let edge = 0.6*supply/(trk20-trk80)*1e-9
set edge_value = "$&edge"
let zero_early = 1e-9 + trkmid - cross0 - 25e-12
let zero_late = zero_early + 30e-12
set zero_early_value = "$&zero_early"
set zero_late_value = "$&zero_late"
let search_from = trkmid - 80e-12
set search_from_value = "$&search_from"
set lag_source = "$&cross0"
alterparam zero = $zero_early_value
reset
alter venable dc = 0
tran 2p 1.4n 0 2p
let hdiff = v(xsampler.hold_p)-v(xsampler.hold_n)
let tankdiff = v(inp)-v(inn)
let held = -10
let cross = -1
meas tran held find hdiff at=$&tsine
meas tran cross when tankdiff=0 rise=1 td=$search_from_value
if cross < 0 or held < -5
  set failed = 1
end
set held_early = "$&held"
set cross_early = "$&cross"
alterparam zero = $zero_late_value
reset
alter venable dc = 0
tran 2p 1.4n 0 2p
let hdiff = v(xsampler.hold_p)-v(xsampler.hold_n)
let tankdiff = v(inp)-v(inn)
let held = -10
let cross = -1
meas tran held find hdiff at=$&tsine
meas tran cross when tankdiff=0 rise=1 td=$search_from_value
if cross < 0 or held < -5
  set failed = 1
end
set held_late = "$&held"
set cross_late = "$&cross"
let heldearly = $held_early
let heldlate = $held_late
let crossearly = $cross_early
let crosslate = $cross_late
if heldearly*heldlate gt 0
  echo "error: the held difference does not change sign around the trk edge"
  quit 1
end
let estimate = crossearly + (crosslate-crossearly)*heldearly/(heldearly-heldlate)
let zero_mid = 1e-9 + estimate - $lag_source
set zero_mid_value = "$&zero_mid"

* refine at the estimate
alterparam zero = $zero_mid_value
reset
alter venable dc = 0
tran 2p 1.4n 0 2p
let hdiff = v(xsampler.hold_p)-v(xsampler.hold_n)
let tankdiff = v(inp)-v(inn)
let held = -10
let cross = -1
meas tran held find hdiff at=$&tsine
meas tran cross when tankdiff=0 rise=1 td=$search_from_value
if cross < 0 or held < -5
  set failed = 1
end
set held_mid = "$&held"
set cross_mid = "$&cross"
let heldmid = $held_mid
let crossmid = $cross_mid
let heldearly = $held_early
let heldlate = $held_late
let crossearly = $cross_early
let crosslate = $cross_late
let early_side = heldmid*heldearly lt 0
let heldother = early_side*heldearly + (1-early_side)*heldlate
let crossother = early_side*crossearly + (1-early_side)*crosslate
let instant = crossmid + (crossother-crossmid)*heldmid/(heldmid-heldother)
let hold_delay = 1e12*(instant - $trkmid_value)
set hold_value = "$&hold_delay"

* decision delay at 5 mV of alternating sign
alterparam sine = 0
alterparam probe = 5m
reset
alter venable dc = 0
tran 2p 8.5n 0 2p
let rise = -1
let fall = -1
let clkrise = first + period
let clkfall = first + 2*period
meas tran rise trig v(clk) val=$&supply/2 rise=2 targ v(q) val=$&supply/2 rise=1 td=$&clkrise
meas tran fall trig v(clk) val=$&supply/2 rise=3 targ v(q) val=$&supply/2 fall=1 td=$&clkfall
if rise < 0 or fall < 0
  set failed = 1
end
let decision = 1e12*max(rise, fall)
set decision_value = "$&decision"

* kick of the decision on the held difference, at the second decision
let before = first + period + 0.14e-9
let during = first + period + 0.3e-9
let after = first + period + 1.3e-9
let hdiff = v(xsampler.hold_p)-v(xsampler.hold_n)
meas tran dbefore find hdiff at=$&before
meas tran dduring find hdiff at=$&during
meas tran dafter find hdiff at=$&after
let holdsum = v(xsampler.hold_p)+v(xsampler.hold_n)
meas tran cbefore find holdsum at=$&before
meas tran cduring find holdsum at=$&during
let kick_decision = 1000*(dduring-dbefore)
let kick_left = 1000*(dafter-dbefore)
let kick_cm = 500*(cduring-cbefore)
let held_mv = 1000*dbefore
set kick_decision_value = "$&kick_decision"
set kick_left_value = "$&kick_left"
set kick_cm_value = "$&kick_cm"
set held_value = "$&held_mv"

* trim range at the two end codes
alterparam probe = 0
reset
alter vbit6 dc = $&supply
tran 2p $&tsearch 0 2p
let lowend = -1e3
meas tran lowend find v(search) at=$&tfreeze
set lowend_value = "$&lowend"
alter vbit0 dc = $&supply
alter vbit1 dc = $&supply
alter vbit2 dc = $&supply
alter vbit3 dc = $&supply
alter vbit4 dc = $&supply
alter vbit5 dc = $&supply
alter vbit6 dc = 0
tran 2p $&tsearch 0 2p
let highend = -1e3
meas tran highend find v(search) at=$&tfreeze
if $lowend_value < -1e2 or highend < -1e2
  set failed = 1
end
let range_down = -1000*$lowend_value
let range_up = 1000*highend
let step = (range_up + range_down)/127

if $failed eq 1
  echo "error: a sampler timing measure failed"
  quit 1
end
echo "rc_ps = $rc_value"
echo "track_lag_ps = $lag_value"
echo "track_gain = $gain_value"
echo "trk_edge_mv_ps = $edge_value"
echo "hold_delay_ps = $hold_value"
echo "decision_ps = $decision_value"
echo "kick_decision_mv = $kick_decision_value"
echo "kick_left_mv = $kick_left_value"
echo "kick_cm_mv = $kick_cm_value"
echo "kick_held_mv = $held_value"
echo "trim_down_mv = $&range_down"
echo "trim_up_mv = $&range_up"
echo "trim_step_mv = $&step"
.endc
.end
