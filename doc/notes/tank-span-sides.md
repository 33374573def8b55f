# DAC span from both placement sides

What was seen: the osc bench judged dac_span as each band's span less the step to the next band and the drift at code 0 (tank.span_margins with DRIFT_CODE = 0 in benches/osc.py), and read +35, +14 and +34 MHz at tt, ss and ff while the model's drift ramps drove the DAC to its end at every corner (tank-span-drift.md, design review U2).

Cause: two things. The drift was taken at code 0 alone, which understated it where the drift grows with the code (43, 70 and 79 MHz at codes 0, 128 and 255 at tt in the model bench's table of the earlier tank). And span less step less drift is not what the drift ramp needs: band search leaves the code up to half a band step either side of mid-code, and tracking must then follow the drift from either temperature end to the other, so each placement side must hold half the step by itself.

Fix (commit 8c19307): dac_span is the row's own arithmetic. In each band that reaches 5.85 to 6.15 GHz at the corner's temperature, the high side is f(255, 125 °C) − f(128, −40 °C) and the low side f(128, 125 °C) − f(0, −40 °C), each taken as the smaller of that order and the swapped one (f(255, −40 °C) − f(128, 125 °C), f(128, −40 °C) − f(0, 125 °C)), which is the swapped one where the drift changes sign. The margin is the smaller side less half the step to the next band down (the last band takes the step above it), and the figure is the smallest margin over those bands. loiva/tank.py holds it (placement_sides, step_to_next, span_margins) with known-answer tests in tests/test_tank.py: a table whose drift changes sign, so that its high side is smaller only with the temperatures swapped (70 MHz against 110), and one whose low side is the smaller, each given in both orders of temperature and with the temperatures exchanged; unequal steps above and below so that the wrong half step shows; and missing codes, one temperature end, a NaN, text, falling frequencies and a negative step, which must raise.

The bench runs codes 0, 128 and 255 at −40 and 125 °C in those bands (at a corner whose temperature is an end it takes that end from its own tuning curves), and prints span_margin_mhz with span_side_low_mhz, span_side_high_mhz, span_band and span_half_step_mhz of the worst band, and per band its sides, margin, the six frequencies and the drift at each code.

## Bench run

Schematic, osc bench at tt, run build/run_osc (commit 8c19307), bands 4 to 13 reaching the target range:

| Band | −40 °C, codes 0 / 128 / 255 | 125 °C, codes 0 / 128 / 255 | Drift at 0 / 128 / 255 | Low side | High side | Half step | Margin |
|---|---|---|---|---|---|---|---|
| 4 | 6125.3 / 6201.2 / 6278.8 MHz | 6087.9 / 6169.1 / 6267.1 MHz | 37.5 / 32.1 / 11.7 MHz | 43.8 MHz | 65.8 MHz | 25.1 MHz | 18.7 MHz |
| 5 | 6080.6 / 6153.8 / 6230.3 | 6043.0 / 6121.5 / 6217.5 | 37.6 / 32.3 / 12.8 | 40.9 | 63.7 | 25.7 | 15.2 |
| 6 | 6034.0 / 6105.0 / 6180.0 | 5997.0 / 6072.8 / 6167.0 | 37.0 / 32.2 / 13.0 | 38.8 | 62.0 | 24.3 | 14.4 |
| 7 | 5989.7 / 6058.8 / 6132.2 | 5953.2 / 6026.9 / 6119.3 | 36.5 / 31.9 / 12.9 | 37.2 | 60.5 | 25.2 | 12.1 |
| 8 | 5943.2 / 6010.4 / 6082.6 | 5907.7 / 5978.8 / 6070.0 | 35.5 / 31.6 / 12.6 | 35.5 | 59.6 | 23.2 | 12.3 |
| 9 | 5900.4 / 5965.9 / 6036.5 | 5865.6 / 5934.9 / 6024.5 | 34.8 / 31.0 / 11.9 | 34.5 | 58.6 | 23.5 | 11.0 |
| 10 | 5857.1 / 5920.8 / 5989.9 | 5823.6 / 5891.0 / 5978.9 | 33.5 / 29.8 / 10.9 | 33.9 | 58.1 | 22.1 | 11.8 |
| 11 | 5816.7 / 5879.0 / 5946.0 | 5783.8 / 5849.4 / 5935.7 | 32.9 / 29.5 / 10.3 | 32.8 | 56.7 | 22.2 | 10.5 |
| 12 | 5775.1 / 5835.5 / 5901.1 | 5743.0 / 5806.8 / 5891.9 | 32.2 / 28.7 / 9.1 | 31.7 | 56.4 | 20.7 | 11.0 |
| 13 | 5736.1 / 5795.9 / 5859.7 | 5704.7 / 5767.1 / 5850.7 | 31.4 / 28.8 / 9.0 | 30.9 | 54.8 | 21.0 | 9.9 |

dac_span reads 9.94 MHz in band 13 (low side 30.92 MHz, high side 54.84 MHz, half step 20.98 MHz). The low side binds in every band. The drift is positive at every code here, so the plain order gave both sides; the swapped orders give 91 to 113 MHz.

The bench's drift falls with the code (31 to 38 MHz at code 0, 9 to 13 MHz at code 255), while the loaded hand decks of tank-span-drift.md gave 26.2, 17.6 and −4.1 MHz in band 7. Each of the bench's runs restarts from the settled state of the case before it, and at −40 °C the loads' slow coupling nodes lag behind the larger swing and read the cold end high (tank-load-settling.md), so these sides are likely smaller than a settled tank's, by about 8 MHz on the low side by that note's estimate. They have not been compared with the model bench's table of this revision.

## CPU

The placement needs 60 runs at the temperature ends (10 bands, 3 codes, 2 ends) where the code-0 drift took 32. In this run they and their two settling runs took 107 s of ngspice analysis time, and the whole bench reported 560 CPU seconds and 134 runs, against the 6-minute target a corner and the 369 s of the last clean-clone record at tt. The machine ran other simulations meanwhile (load average 3.7 to 4.4 on 8 cores), so part of the rise is load. The 28 added runs at about 1.7 s of analysis and 0.9 s of start-up each put a quiet run near 440 s, still over the target. The rest of this run's analysis time: 100 s for the corner temperature's bands and curves, 138 s for the two TSPC runs and 116 s for the two front-end runs.
