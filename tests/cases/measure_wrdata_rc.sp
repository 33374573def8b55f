* RC step for the wrdata reader
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4n
wrdata measure_wrdata_rc.txt v(in) v(out) i(v1)
.endc
.end
