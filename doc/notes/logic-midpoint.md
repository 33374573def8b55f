# CENTRE midpoint between two codes

What was seen: in the first logic-bench runs on the model, every start-up settled in TRACK at the code CENTRE had chosen, 0.46 MHz below the centre of a 6 MHz lock range (Δω/ωL = −0.077), and the error did not decay.

Cause: the in-lock trim nulls the centre sampler at whatever code CENTRE sets, and TRACK then holds the code where the trimmed sampler balances. The midpoint of the two edge codes was truncated to a whole code, so up to one code (0.73 MHz, 0.12 of a 6 MHz range) of truncation and edge quantisation stayed as a centring error.

Fix: the midpoint keeps its half code. From the midpoint on, through the lock wait and the in-lock trim, the integrator holds the midpoint with the half code in its fraction and the sigma-delta dithers the DAC between the two codes. The same runs now settle within 0.02 of the lock range in every case.
