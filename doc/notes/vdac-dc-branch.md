# DAC transfer on a false DC branch

What failed: in the clean-clone run of 5a2fb81 the vdac bench read a DNL of 206.6 LSB in mismatch sample 3 and 39.8 LSB in sample 19 at tt (schematic), where the other 18 samples read 0.09 to 0.21 LSB. In sample 3 vtune jumped from 25 mV to 0.998 V between codes 13 and 14 and stayed near 1.0 to 1.19 V up to code 255. In sample 19 it jumped by 77 mV at code 148 and fell back at code 175.

Cause: the bench sweeps the code as one DC sweep, and each point starts from the one before. In those two samples the sweep upward left the physical solution. About 1 V on vtune would need about 310 µA into the varactor's 3.2 kΩ tap divider, more than twice the DAC's full scale, and ngspice warned that the 100 kΩ rhigh filter resistor of the unit gates ran past its model's voltage range. Swept down from code 255 by hand, the same two samples gave a monotonic transfer with a DNL of 0.106 LSB (sample 19), and samples 1 and 7 gave the same transfer as the upward sweep within 0.002 LSB.

Fix (loiva/tank.py, Deck.transfer): the sweep runs down from the top code, which the vdac, osc, model, cover and budget benches share. The vdac bench at tt with 20 samples after the change is run build/run_vdac_down.
