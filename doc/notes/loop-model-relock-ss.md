# Loop bench stopped at ss on the model's step time constant

What failed: in a clean-clone run of 56513db, which was stopped when this was seen, the loop bench at ss ended before its transistor run with "model settle failed (the error does not shrink at every sample)", so every loop row at ss had no figure. The run of 48448c3 had passed there.

Cause: the model's settle also runs the 30 degree step on the model and fits its relock's time constant, which only the step bench uses. At ss, with the model fitted to the pulse generator whose stop stage now hangs on its own enable inverter (1d9c974), the model's relock error did not shrink at every pulse, and the fit raised an error that stopped the loop bench too.

Fix: the settle leaves the time constant empty when the relock cannot be fitted and says so in the log (214b717). The loop bench goes on, and the step bench fails at ss with "the model's side of the step is not available", which model_agreement at ss already carries. The clean-clone run of 214b717 read the loop at ss (2.48 deg, 10.6 mW).
