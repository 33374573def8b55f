* Sampler offset and trimmed offset
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_sampler.sp

* search settings
* Each offset is a successive approximation at 400 MHz: after every decision an integrator steps
* the tank differential down when q is high and up when it is low, halving the step each period.
* The first decision only settles the latch from its operating point and is not used. Each step is
* made around a zero of the cosine below, so the coupling capacitors see no step of the mean.
.param vcm=0.43 period=2.5n first=1n step1=64m ncycles=10
.param decay={0.693147/period} wopen={first+period+1.725n} wclose={first+period+2.025n}
.param area={(exp(-decay*wopen)-exp(-decay*wclose))/decay}
.param istep={step1*1p/area} tfreeze={first+(ncycles-1)*period+2.1n}
.param tsearch={tfreeze+0.1n} tread={first+period+1.3n} tstep={first+period+1.4n}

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
* The front end is AC-coupled, so the searched differential rides on a 400 MHz cosine whose peaks
* fall on the holds. The wave is held at zero for the operating point.
bdiff diff 0 v={time>0 ? v(search)*cos(2*pi*(time-first)/period) : 0}
binp sourcep 0 v={vcm+v(diff)/2}
binn sourcen 0 v={vcm-v(diff)/2}
rtankp sourcep inp 20
ctankp inp 0 1.4p
rtankn sourcen inn 20
ctankn inn 0 1.4p

* track gate from 50 ohm with 8 ps edges, 150 mV/ps, falling at first + k period
* This stands for the last stage of the pulse generator, which is specified at that edge rate.
vtrack track0 0 pulse({vdd} 0 {first-4p} 8p 8p 1.4n {period})
rtrack track0 trk 50
xwiretrk trk 0 cparasitic c=5f

* comparator clock 150 ps after the hold for 1 ns, reset 250 ps before the track
* The reset returns the charge that the decision coupled into the hold nodes. A reset after the
* track would leave it on the coupling nodes for a few nanoseconds and bias the next decision.
vclock clock0 0 pulse(0 {vdd} {first+110p} 20p 20p 1n {period})
xclock1 clock1 clock0 drive 0 sg13g2_inv_4
xclock2 clk clock1 drive 0 sg13g2_inv_4

* trim code behind the output resistance of a logic buffer
* The code is static during every decision, so a resistor stands for each buffer and saves its devices.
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

.csparam tsearch={tsearch} tread={tread} tstep={tstep} supply={vdd} tfreeze={tfreeze}

.control
set num_threads=1

* untrimmed offset at code 0
tran 10p $&tsearch 0 10p
let search_end = -1e3
meas tran search_end find v(search) at=$&tfreeze
if search_end < -1e2
  echo "error: sampler offset search failed"
  quit 1
end
let offset = 1000*search_end
set offset_signed = "$&offset"
let offset = abs(offset)
set offset_abs = "$&offset"

* trim search with both inputs at the tank common mode
* Each trial code is a fresh operating point, since the trim ladder settles in tens of nanoseconds,
* and two decisions, of which the second is read. A bit is kept when q is high, which asks for a
* higher threshold.
alter venable dc = 0
set kept = 0
set weight = 64
repeat 7
  let trial = $kept + $weight
  set trialv = "$&trial"
  let u = trial + 64 - 128*(trial ge 64)
  let b = (u - 2*floor(u/2))*supply
  alter vbit0 dc = $&b
  let b = (floor(u/2) - 2*floor(u/4))*supply
  alter vbit1 dc = $&b
  let b = (floor(u/4) - 2*floor(u/8))*supply
  alter vbit2 dc = $&b
  let b = (floor(u/8) - 2*floor(u/16))*supply
  alter vbit3 dc = $&b
  let b = (floor(u/16) - 2*floor(u/32))*supply
  alter vbit4 dc = $&b
  let b = (floor(u/32) - 2*floor(u/64))*supply
  alter vbit5 dc = $&b
  let b = floor(u/64)*supply
  alter vbit6 dc = $&b
  tran 10p $&tstep 0 10p
  let qread = -1
  meas tran qread find v(q) at=$&tread
  if qread < -0.5
    echo "error: sampler trim decision failed"
    quit 1
  end
  if qread > supply/2
    set kept = "$trialv"
  end
  let half = $weight/2
  set weight = "$&half"
end
let code = $kept - 64
set code_final = "$&code"

* offset left at the final code
let u = code + 128*(code lt 0)
let b = (u - 2*floor(u/2))*supply
alter vbit0 dc = $&b
let b = (floor(u/2) - 2*floor(u/4))*supply
alter vbit1 dc = $&b
let b = (floor(u/4) - 2*floor(u/8))*supply
alter vbit2 dc = $&b
let b = (floor(u/8) - 2*floor(u/16))*supply
alter vbit3 dc = $&b
let b = (floor(u/16) - 2*floor(u/32))*supply
alter vbit4 dc = $&b
let b = (floor(u/32) - 2*floor(u/64))*supply
alter vbit5 dc = $&b
let b = floor(u/64)*supply
alter vbit6 dc = $&b
alter venable dc = 1
tran 10p $&tsearch 0 10p
let search_end = -1e3
meas tran search_end find v(search) at=$&tfreeze
if search_end < -1e2
  echo "error: sampler trimmed offset search failed"
  quit 1
end
let trimmed = abs(1000*search_end)
echo "offset_mv = $offset_abs"
echo "offset_signed_mv = $offset_signed"
echo "trim_code = $code_final"
echo "trimmed_mv = $&trimmed"
.endc
.end
