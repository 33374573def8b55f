# Model's rising ramp at ff running the code down

What was seen: in the model bench at ff (run fit_model_ff, the fit with the tank loads as their input stages and
the walk of model-map-walk.md, lock range +22.78 / -13.66 MHz), the rising ramp from -40 C started locked in band
10 at code 174 with the tank shifted by -41.79 MHz. For 90 us the code held at 174 and the detuning at the middle
of the range, 4.56 MHz. As the tank slowed with the temperature the code then fell steadily, about one code in
31 us, to 146 at 1 ms with the detuning at -12.2 MHz, and the loss-of-lock flag was up by 1.5 ms.
The ramp ended with 4 slips and a largest |detuning - middle| of 5.66 of the half range (drift_detune_max). The
falling ramp at ff and both ramps at tt and ss stayed locked, with the code moving the way the drift needs.

A rerun of the same ramp deck that saved the comparators' inputs showed decide_centre rising from -0.1 to
+31.5 mV and decide_quad at about +257 mV between 50 and 200 us into the ramp. With both comparators high,
error = samp ^ quad in rtl/loiva_logic.sv is 0, which steps the integrator up, yet the code went down.

Cause: not found. The fitted map at ff is steep but monotonic over its stable half, and its lock point moves from
-0.02 rad at the middle of the range to -0.39 rad at -2 MHz, so the held voltages have the sign that a slow tank
should give. The logic's path from the comparators to the code at this corner is the next place to look.

Fix: none yet. drift_centre and drift_slips stay failed at ff.

## Status

These runs used the smaller bank, the varactor tap and the pulse node hold of tank-span-drift.md and inj-phase-push.md. That change, with the model fit that this run used, entered the design in commit 464e76f on main, was taken out in ce63654 because with it every decision of the loop bench stepped up at every corner (loop-decision-sign.md), and was brought back in c558bbf.
