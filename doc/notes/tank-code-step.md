# Tuning DAC code step

What failed: a DAC code moved the oscillator by 1.8 to 2.5 MHz near mid-range, against the 1.0 MHz that the project's code_step row allows. The varactor (four 24 um instances a side on vtune) was twice as large as the span needs, and the DAC had been re-ranged to 0 to 0.5 V to reach the varactor's capacitance step. The step of an inversion-mode varactor is steep over about 0.15 V of its source voltage, so most of the span fell into a quarter of the codes.

Cause: the largest code step is the span over 255 codes times the ratio of the steepest slope to the mean slope. With a span of about 190 MHz the ratio must stay below 1.34, and a varactor driven straight from the DAC reached 1.8 to 2.0 at every corner.

Fix: the varactor now sits on a tap at a third of vtune, so the DAC range covers only the gentle start of its step, and it is sized for the span alone (three 22 um instances a side). The tap divider (3.2 kOhm) is the DAC's whole load and replaces the load resistor in loiva_vdac, which keeps the DAC's range and pole. Its low resistance matters: with a 25 kOhm divider and a 4 pF tap capacitor the varactor's rectified current moved the tap by several millivolts with a 22 ns time constant, and the osc bench read the same band and code up to 17 MHz apart depending on the run before it.

| Attempt | Varactor | Span at 6.0 GHz, tt | Largest code step, tt |
|---|---|---|---|
| first loop | 4 x 24 um a side on vtune | about 370 MHz | 1.8 to 2.5 MHz (loop code search) |
| 1 | 3 x 20 um a side on a 25 kOhm tap at 0.4, 6 um a side on vtune | 221 MHz (band 8, 5.89 GHz) | about 1.0 MHz at 5.9 GHz, 1.14 MHz scaled to 6.15 GHz |
| 2 | as 1 with the tap at a third and 4 um on vtune | 155 to 189 MHz over the bands | 0.71 to 0.92 MHz, read through the slow tap |
| 3 | 3 x 22 um a side on a 3.2 kOhm tap at a third | about 158 MHz (tt), 145 MHz (ss), 135 MHz (ff) | 0.80 MHz (tt), 0.79 MHz (ss), 0.73 MHz (ff) |

Attempt 3 is the design. The code step is read in every band that reaches 5.85 to 6.15 GHz from five tuning points and the DAC's own transfer, so its worst lies at a carry of the DAC (DNL about 0.1 LSB), code 127 at tt and ff and code 191 at ss, where the slope is highest. The span is below the 185 MHz design target, and the smallest span margin (step to the next band plus drift from −40 to 125 C) is 35 MHz at tt, 14 MHz at ss and 34 MHz at ff. A larger varactor would raise both the span and the code step in proportion.
