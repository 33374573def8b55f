# Logic bench cases on the behavioural model
# The loop below is synthetic: a linear tank and a sine pull chosen for the cases, not fitted to a corner.

# Sequencer builds. Both count the divider over 1536 clk62 cycles (3.9 MHz a count, residual
# 0 counts, FAIL past 1 count) in place of 6144, so that a band search takes 0.34 ms of model time.
# "preset" skips the search and starts CENTRE from band 8, code 128, which gives an exact residual.
[build.search]
CountWindow = 1536
BandTolerance = 0
FailTolerance = 1

[build.preset]
CountWindow = 1536
BandTolerance = 0
FailTolerance = 1
SkipSearch = 1
StartBand = 8
StartCode = 128

[model]
band_zero_mhz = 6030.0       # band 0 at code 0
band_step_mhz = 65.0
code_step_mhz = 0.73
vtune_span_v = 0.5
pole_hz = 1.0e6
reference_hz = 250.0e6
lock_range_mhz = 8.0
residual_mhz = 0.0           # free-running detuning where CENTRE starts
amplitude_v = 0.4
quad_phase_deg = 90.0
centre_offset_mv = 10.0
trim_step_mv = 2.0
temperature_c = 27.0
start = "search"
stop_us = 500.0
settled_us = 16.0            # lock held over this much of the run's end, where the centring is read

# band-search residuals at both ends of the lock range
[[case]]
name = "residual_fl6_plus1"
expect = "lock"
start = "preset"
lock_range_mhz = 6.0
residual_mhz = 1.0
stop_us = 140.0

[[case]]
name = "residual_fl6_minus2"
expect = "lock"
start = "preset"
lock_range_mhz = 6.0
residual_mhz = -2.0
stop_us = 140.0

[[case]]
name = "residual_fl14_plus2"
expect = "lock"
start = "preset"
lock_range_mhz = 14.0
residual_mhz = 2.0
stop_us = 190.0

[[case]]
name = "residual_fl14_minus1"
expect = "lock"
start = "preset"
lock_range_mhz = 14.0
residual_mhz = -1.0
stop_us = 190.0

# the whole chain from reset: trim, band search, CENTRE and TRACK
[[case]]
name = "search_to_lock"
expect = "lock"
lock_range_mhz = 8.0
stop_us = 520.0

# The reference phase moves half a tank cycle while CENTRE waits at the midpoint of the first case.
[[case]]
name = "other_lock_point"
expect = "other_point"
start = "preset"
reference_case = "residual_fl6_plus1"
lock_range_mhz = 6.0
residual_mhz = 1.0
phase_step_rad = 3.14159265
phase_delay_us = 3.0
stop_us = 170.0

# A detuning step of 1.5 fL after lock slips at once; the band is searched again and the loop relocks.
[[case]]
name = "loss_of_lock_relock"
expect = "relock"
start = "preset"
lock_range_mhz = 8.0
residual_mhz = 1.5
step_us = 150.0
step_mhz = 12.0
clear_us = 660.0
stop_us = 680.0

# A full search finds one band reaching the target near the top of its DAC span; the tank then
# drifts down within the integrator's slew, so the integrator meets code 255 while still locked.
[[case]]
name = "dac_end_in_track"
expect = "dac_end"
lock_range_mhz = 4.0
band_step_mhz = 250.0
band_zero_mhz = 7818.96      # band 8 reaches 6000 MHz at code 248
ramp_start_us = 460.0
ramp_us = 600.0
ramp_mhz = -9.0
stop_us = 900.0

# The same band with a wide lock range: the upward sweep meets code 255 before any slip.
[[case]]
name = "dac_end_in_centre"
expect = "fail_centre"
lock_range_mhz = 14.0
band_step_mhz = 250.0
band_zero_mhz = 7816.77      # band 8 reaches 6000 MHz at code 251
stop_us = 420.0

# The top band ends near 6216 MHz, short of 24 x 260 MHz.
[[case]]
name = "reference_4pc_high"
expect = "fail_band"
reference_hz = 260.0e6
stop_us = 360.0
