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

# band-search residuals at both ends of the lock range, with the wrapper's window of 20 to 28 codes and
# floor of 5 eighths
# At 0.73 MHz a code 9 MHz each way spans 24.7 codes, inside the window, and 12 MHz spans 32.9, whose
# edges the sweep finds 34 codes apart (as in tb_loiva_sequence's loop), so the trim predicts 6 eighths
# (6 x 34 <= 8 x 28 < 7 x 34), which leave about 25 codes.
[[case]]
name = "residual_fl9_plus1"
expect = "lock"
start = "preset"
lock_range_mhz = 9.0
residual_mhz = 1.0
eighths = 8
narrow = false
stop_us = 170.0

[[case]]
name = "residual_fl9_minus2"
expect = "lock"
start = "preset"
lock_range_mhz = 9.0
residual_mhz = -2.0
eighths = 8
narrow = false
stop_us = 170.0

[[case]]
name = "residual_fl12_plus2"
expect = "lock"
start = "preset"
lock_range_mhz = 12.0
residual_mhz = 2.0
eighths = 6
narrow = false
stop_us = 320.0

[[case]]
name = "residual_fl12_minus1"
expect = "lock"
start = "preset"
lock_range_mhz = 12.0
residual_mhz = -1.0
eighths = 6
narrow = false
stop_us = 320.0

# The strength trim, with lock_range_mhz the range each way at full strength: 11 MHz spans 30.1 codes,
# above the window, whose edges the sweep finds 31 codes apart, and the trim predicts 7 eighths
# (7 x 31 <= 8 x 28 < 8 x 31, the same from 29 to 32 codes), which leave 26.3; 8 MHz spans 21.9,
# inside; 5 MHz spans 13.7, below it at full strength, which is kept and flagged while the loop still
# locks; 24 MHz spans 65.8, whose edges the sweep finds 67 codes apart, for which the rule gives 3
# eighths (3 x 67 <= 8 x 28), held at the floor of 5, whose 42 codes stay above the top.
[[case]]
name = "strength_above_window"
expect = "lock"
start = "preset"
lock_range_mhz = 11.0
residual_mhz = 1.0
eighths = 7
narrow = false
stop_us = 300.0

[[case]]
name = "strength_inside_window"
expect = "lock"
start = "preset"
lock_range_mhz = 8.0
residual_mhz = 1.0
eighths = 8
narrow = false
stop_us = 190.0

[[case]]
name = "strength_below_window"
expect = "lock"
start = "preset"
lock_range_mhz = 5.0
residual_mhz = 1.0
eighths = 8
narrow = true
stop_us = 130.0

[[case]]
name = "strength_floor"
expect = "lock"
start = "preset"
lock_range_mhz = 24.0
residual_mhz = 1.0
eighths = 5
narrow = false
stop_us = 380.0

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
reference_case = "residual_fl9_plus1"
lock_range_mhz = 9.0
residual_mhz = 1.0
phase_step_rad = 3.14159265
phase_delay_us = 3.0
stop_us = 200.0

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
