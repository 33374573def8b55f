# The transistor run started at the other lock point at ss

What failed: in the clean-clone run of 5a2fb81 (`make test`, schematic for the transistor part, model for the start), the loop bench at ss read samp 0 and quad 0 at all three decisions, so every decision stepped the code up (decision_sign 3 against 0) and held_error read 122.8 mV. At tt and ff the same bench read samp 0, quad 1 and every decision down.

Cause: the injector is symmetric, so the tank locks with either zero crossing at the pulse, and quad names which. The whole deck placed its first pulse against the tank deck's first zero crossing after its quiet instant, rising or falling, and moved it by half carrier cycles until it came late enough. The parity of that count picked the lock point. With the trim at 0 both lock points gave the right sign of e, so the choice went unseen. The in-lock trim is found at the model's lock point (the model counts its phase from a rising crossing of outp − outn), and at the other lock point it adds to the skew instead of cancelling it: at ss the centre read −44 to −54 mV less a trim of 38 codes, so samp stayed 0.

Fix (loiva/start.py, loiva/whole.py): the quiet instant is searched in the tank deck's last carrier cycle that ends at a rising crossing, the run is placed against that rising crossing, the first pulse moves by whole carrier cycles only, and the model's settled phase is kept over the whole cycle instead of being folded into ±90 degrees. tests/test_whole.py and tests/test_start.py check the rising crossing and the whole-cycle placement.

Runs after the fix (schematic for the transistor part, model for the start; build/run_fix_loop_tt, _ss and _ff):

| Corner | Decisions | held_error | spur | phase pp | table_offset |
|---|---|---|---|---|---|
| tt | samp 0, quad 1, all down | 9.13 mV | −35.55 dBc | 2.41 deg | +1.07 MHz |
| ss | samp 0, quad 1, all down | 21.52 mV | −39.19 dBc | 4.27 deg | +2.58 MHz |
| ff | samp 0, quad 1, all down | 35.94 mV | −32.69 dBc | 3.03 deg | +0.96 MHz |
