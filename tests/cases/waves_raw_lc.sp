* LC winding for the raw reader test
.subckt coil a b
l1 a m 1n
r1 m b 0.1
.ends
xc a 0 coil
c1 a 0 1p
i1 0 a pulse(0 1m 0 1p 1p 10p 1)
.tran 1p 20p 10p 1p uic
.control
set filetype=ascii
run
write waves_raw_lc.raw
.endc
.end
