* Sampler trim steps, range and trimmed offset
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_sampler.sp

* Each offset is a fourteen-step successive approximation at 62.5 MHz, as in
* sampler_offset.sp. The trim search then repeats the logic's procedure with
* both inputs at one voltage: seven trial codes from the top bit down, each
* kept when q is high, and the offset is searched again at the final code.
.param vcm=0.6 period=16n first=1n step1=128m ncycles=14
.param decay={0.693147/period} wopen={first+2n} wclose={first+3n}
.param area={(exp(-decay*wopen)-exp(-decay*wclose))/decay}
.param istep={step1*1p/area} tfreeze={first+(ncycles-1)*period+4n}

vsup vdd 0 {vdd}
vdrive drive 0 {vdd}

* search integrator, off while the trim code is searched
venable enable 0 1
vwindow window 0 pulse(0 1 {wopen} 10p 10p {wclose-wopen-10p} {period})
bsearch 0 search i={v(enable)*v(window)*(v(q)>vdd/2 ? -1 : 1)*istep*exp(-decay*time)*(time<tfreeze ? 1 : 0)}
csearch search 0 1p
rsearch search 0 1e15

* tank side as a source behind its parallel loss, 1.4 pF a side
binp sourcep 0 v={vcm+v(search)/2}
binn sourcen 0 v={vcm-v(search)/2}
rtankp sourcep inp 190
ctankp inp 0 1.4p
rtankn sourcen inn 190
ctankn inn 0 1.4p

* clock through kit inverters, 25 ps edges at the pin
vclock clock0 0 pulse(0 {vdd} {first-70p} 40p 40p {period/2-40p} {period})
xclock1 clock1 clock0 drive 0 sg13g2_inv_4
xclock2 clk clock1 drive 0 sg13g2_inv_4

* trim code through kit buffers
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
xtrim0 t0 bit0 drive 0 sg13g2_buf_1
xtrim1 t1 bit1 drive 0 sg13g2_buf_1
xtrim2 t2 bit2 drive 0 sg13g2_buf_1
xtrim3 t3 bit3 drive 0 sg13g2_buf_1
xtrim4 t4 bit4 drive 0 sg13g2_buf_1
xtrim5 t5 bit5 drive 0 sg13g2_buf_1
xtrim6 t6 bit6 drive 0 sg13g2_buf_1

xsampler inp inn clk t0 t1 t2 t3 t4 t5 t6 q vdd 0 loiva_sampler

* logic flip-flop input and wire
xload qload q drive 0 sg13g2_inv_1
cwire q 0 5f

.param tsearch={first+ncycles*period-2n} tsearchstop={first+ncycles*period}
.param tstep={first+period+2n} tread={first+period+1.5n} halfvdd={vdd/2}
.csparam tsearch={tsearch} tsearchstop={tsearchstop} tstep={tstep} tread={tread}
.csparam halfvdd={halfvdd} supply={vdd}

.control
set num_threads=1

* offsets at five codes
set failed = 0
foreach code -64 -1 0 1 63
  let c = $code
  let u = c + 128*(c lt 0)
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
  tran 20p $&tsearchstop
  let search_end = -1e3
  meas tran search_end find v(search) at=$&tsearch
  if search_end < -1e2
    set failed = 1
  end
  let off = 1000*search_end
  if $code eq -64
    set off_low = "$&off"
  end
  if $code eq -1
    set off_minus = "$&off"
  end
  if $code eq 0
    set off_zero = "$&off"
  end
  if $code eq 1
    set off_plus = "$&off"
  end
  if $code eq 63
    set off_high = "$&off"
  end
end
if $failed eq 1
  echo "sampler_trim: offset search failed"
  quit 1
end
echo "offset_low_mv = $off_low"
echo "offset_minus_mv = $off_minus"
echo "offset_zero_mv = $off_zero"
echo "offset_plus_mv = $off_plus"
echo "offset_high_mv = $off_high"
let lsb = ($off_high - $off_low)/127
let lsb_up = $off_plus - $off_zero
let lsb_down = $off_zero - $off_minus
let range_low = $off_low
let range_high = $off_high
echo "lsb_mv = $&lsb"
echo "lsb_up_mv = $&lsb_up"
echo "lsb_down_mv = $&lsb_down"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"

* trim search with both inputs at vcm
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
  alter venable dc = 0
  tran 20p $&tstep
  let qread = -1
  meas tran qread find v(q) at=$&tread
  if qread < -0.5
    echo "sampler_trim: trim step measure failed"
    quit 1
  end
  if qread > halfvdd
    set kept = "$trialv"
  end
  let half = $weight/2
  set weight = "$&half"
end
let final = $kept - 64
echo "trimmed_code = $&final"

* offset left at the final code
let u = final + 128*(final lt 0)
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
tran 20p $&tsearchstop
let search_end = -1e3
meas tran search_end find v(search) at=$&tsearch
if search_end < -1e2
  echo "sampler_trim: final offset search failed"
  quit 1
end
let trimmed = abs(1000*search_end)
echo "trimmed_mv = $&trimmed"
.endc
.end
