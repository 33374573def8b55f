# Varactor tuning range against the DAC range

The varactor tunes the oscillator over less than half of the tuning DAC's range. In band 7 at typical the frequency moves 357 MHz as vtune goes from 0 to 0.3 V, and only 36 MHz from 0.3 to 1.05 V. Over the DAC's range of 0.15 to 1.05 V the span is 198 MHz, which meets the 185 MHz target at 6.0 GHz, but almost all of it lies between 0.15 and 0.3 V. About the lowest 45 codes carry the span at close to 4 MHz a code, and the codes above 0.45 V move the frequency by about 0.1 MHz each.

The varactor gates sit on the tank nodes, whose common mode is the gate-source voltage of the cross-coupled pair, about 0.43 V while the oscillator runs. Its capacitance steps between depletion and inversion where the gate-to-channel voltage crosses the threshold, near 0.4 V with the body effect of vtune, so the step sits at a vtune of about 0.1 to 0.3 V. The pair and the varactor track each other over process and temperature, which keeps the drift small (61 MHz worst case from -40 to 125 C), but the step cannot be moved up to the middle of the DAC range with the block's ports (outp, outn, vtune, vss). A smaller pair raises the common mode only to about 0.55 V, which loses start-up at ss.

This is not fixed. You can fix it in either of two ways:

- Set the DAC to span about 0 to 0.5 V. A current DAC into a resistor to ground starts at 0 V anyway, the step then falls mid-range, and the DAC's headroom problem near 1.05 V goes away. Over 0 to 0.5 V the present varactor spans about 370 MHz in band 7, so it could then be made about half as large.
- Give loiva_var a vdd port, couple each gate to the tank through a MIM capacitor and bias it near vdd through rhigh. By the same threshold argument the step then sits near a vtune of 0.6 V and the 0.15 to 1.05 V range can stay. This variant has not been simulated.

Until then the logic and the model must use the measured f(code) curve, which is steep at the low codes and flat at the high ones. A band search with the DAC at mid code reads the top of the band, not its middle.

Fix: the tuning DAC now spans 0 to 0.5 V (the pedestal source was removed), and the varactor sits on a tap at a third of vtune, sized for the span alone. doc/notes/tank-code-step.md gives the code step that this leaves.
