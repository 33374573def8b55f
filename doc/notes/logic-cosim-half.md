# Half a code above the preset in the d_cosim wrapper

What was seen: the loop's transistor run must start with the integrator half a code above the settled value, so that the sigma-delta dithers the DAC between the code and the code above. loiva_logic presets its integrator's fraction from the sequencer only (load_half is run && sequence_half), so the preset wrapper, which runs with run low, cannot reach it through loiva_logic's ports.

Fix (logic): rtl/loiva_cosim.sv takes a half bit. With it, the wrapper adds half a code to loiva_logic's integrator ahead of a loiva_sigma_delta of its own, whose code drives the DAC from the second clock edge on, when the integrator has loaded the preset; before that the preset code stands. The input vector is 30 bits, half at bit 0, so a deck with the wrapper's 29 earlier nodes runs with half low: benches/cosim_smoke.sp still gives its figures, and ngspice warns "mismatched XSPICE/co-simulator input counts: 29/30". loiva/logic.py cosim_lines(..., half=False) and the model's Preset(..., half=False) pass the bit.

tests/rtl/tb_loiva_cosim.sv (Icarus, logic): with the preset code 90 and half, 256 clocks alternate between 90 and 91 at every clock, with a sum of 23168 (a mean of 90.5) while holding and while tracking on alternating decisions; without half the code stays 90. A wrapper that ignores half, or adds a quarter, fails it. The model deck with half (tests/test_model.py) gives a mean code of 128.5 from a preset of 128.

Status: a preset_half input of loiva_logic (load_half = run ? sequence_half : preset_half) would put the half into the logic's own integrator and drop the wrapper's second sigma-delta.
