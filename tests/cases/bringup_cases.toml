# Bring-up cases on the behavioural model
# The loop is the logic bench's synthetic one at 27 C: a linear tank of 16 bands 65 MHz apart that
# reaches 5055 to 6216 MHz, and a sine pull. The routine runs at the register block's reset lengths.

[model]
band_zero_mhz = 6030.0       # band 0 at code 0
band_step_mhz = 65.0
code_step_mhz = 0.73
vtune_span_v = 0.5
pole_hz = 1.0e6
reference_hz = 250.0e6
lock_range_mhz = 8.0
residual_mhz = 0.0
amplitude_v = 0.4
quad_phase_deg = 90.0
centre_offset_mv = 10.0
trim_step_mv = 2.0
temperature_c = 27.0
start = "search"

# from reset through BAND, CENTRE and TRACK; the run ends 10 us after lock
[[case]]
name = "lock"
expect = "lock"
stop_us = 3000.0
after_lock_us = 10.0

# 24 x 260 MHz lies 24 MHz above the top band's end, so band search must fail.
[[case]]
name = "reference_4pc_high"
expect = "fail_band"
reference_hz = 260.0e6
stop_us = 1600.0
