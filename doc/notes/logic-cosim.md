# Logic in d_cosim

The loop and model decks run the logic as a Verilator library inside ngspice's d_cosim code model. Two wrappers exist. rtl/loiva_cosim.sv holds the logic at forced codes (band, DAC code, trim and enables from its inputs, tracking from track_en), which the closed loop on transistors uses. rtl/loiva_cosim_sequence.sv lets the sequencer run from reset, which the model decks use. `make cosim` builds them from rtl/ into build/cosim/loiva_cosim.so and build/cosim/loiva_cosim_sequence.so with ngspice's own vlnggen script, and benches/cosim_smoke.sp checks the first against kit cells.

## Instance

d_cosim opens its library relative to the working directory, so a deck in benches/ changes to its own folder first (`cd $inputdir` in .control, before the first analysis).

```
.model logic_model d_cosim simulation="../build/cosim/loiva_cosim.so" delay=100p
alogic [ clk rstn samp quad track_en band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 en4 en3 en2 en1 en0 ]
+ [ band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 tspc_en samp_en inj_en osc_en bias_en integ7 integ6 integ5 integ4 integ3 integ2
+ integ1 integ0 ] logic_model
```

The input nodes name the digital side of adc_bridges (the presets) and the output nodes the digital side of dac_bridges, with whatever prefix the deck uses. The first node of each list is the most significant bit of the vector.

## Bit map

| Input vector | Bits | Output vector | Bits |
|---|---|---|---|
| clk | 28 | band | 31:28 |
| rstn | 27 | dac | 27:20 |
| samp | 26 | trim | 19:13 |
| quad | 25 | tspc_en | 12 |
| track_en | 24 | samp_en | 11 |
| preset_band | 23:20 | inj_en | 10 |
| preset_dac | 19:12 | osc_en | 9 |
| preset_trim | 11:5 | bias_en | 8 |
| preset_en, {tspc, samp, inj, osc, bias} | 4:0 | integ, bits 7:0 | 7:0 |

## Sequencer wrapper

The sequencer wrapper has a 6-bit input vector and a 32-bit output vector. Its state lengths are parameters, so a bench that needs short states builds its own library with -G overrides (benches/logic.py does).

| Input vector | Bits | Output vector | Bits |
|---|---|---|---|
| clk | 5 | band | 31:28 |
| rstn | 4 | dac | 27:20 |
| samp | 3 | trim | 19:13 |
| quad | 2 | tspc_en, samp_en, inj_en, osc_en, bias_en | 12:8 |
| div62 | 1 | lock, lol, fail | 7:5 |
| lol_clear | 0 | state | 4:2 |
| | | steady, lol_cause | 1:0 |

The state codes are 0 idle, 1 BIAS, 2 TRIM, 3 BAND, 4 INJECT, 5 CENTRE, 6 TRACK and 7 FAIL. lol_cause is 1 when a DAC end raised loss of lock and 0 for a slip.

| Parameter | Default | Meaning |
|---|---|---|
| BiasCycles | 256 | BIAS length |
| TrimSamples | 64 | samples in each majority of the trim search |
| SettleCycles | 32 | wait after each band, code or trim change |
| CountWindow | 6144 | clk62 cycles over which div62 edges are counted (0.98 MHz a count) |
| BandTolerance, FailTolerance | 2, 4 | counts: search the other band beyond the first, FAIL beyond the second |
| InjectCycles | 64 | INJECT length |
| StepCycles | 128 | CENTRE dwell at each code |
| CentreLimit | 65536 | CENTRE cycles before FAIL |
| LockSamples, LockWindows, LockBalance | 64, 16, 16 | lock detector |
| EndHold | 1024 | samples at a DAC end before loss of lock |
| SkipSearch, StartBand, StartCode | 0, 0, 128 | start CENTRE from this band and code after TRIM, without BAND |

## Bridges

The smoke bench uses adc_bridge with in_low = in_high = vdd/2 and 10 ps rise and fall delays, d_cosim with delay = 100 ps (about a kit flip-flop's clock to Q), and dac_bridge from 0 to vdd with 20 ps edges and 1 fF input load. Each dac_bridge output drives a sg13g2_buf_1, and the clock reaches its adc_bridge through a sg13g2_inv_1.

## A relative library path loads nothing

What failed: a model deck whose d_cosim library was named by a path relative to the caller's folder ran to the end with every logic output at 0. ngspice printed only "d_cosim failed to load simulation binary" in its log and did not stop.

Cause: ngspice opens the library relative to its own working folder, where the path did not exist, and d_cosim treats the failure as a warning.

Fix: benches give d_cosim an absolute path (benches/logic.py resolves its libraries), and a bench that reads the logic's outputs checks that the state left idle.

## Outputs are zero at the operating point

What failed: the smoke bench read dac = 0 at t = 0 although the preset mux is combinational, and every other output was 0 as well. The preset code reached the buffered DAC bit 156 ps later.

Cause: d_cosim sets all outputs to ZERO when it loads the library. At time zero it hands the inputs to the shim but does not evaluate the model, and the first evaluation comes at the first accepted time step, after which the outputs appear one `delay` later. So the enables are also low at the operating point.

Fix: none inside the logic. A loop deck has to start its analog state from the preset by other means, for instance an .ic on vtune at the value a short vdac run gives for the preset code, and it should expect every enable to rise about 0.15 ns into the run.

## Vectors hold 32 bits at most

What failed: a 40-bit output vector with bits 39 and 0 set came out in ngspice with bits 32, 31 and 0 set.

Cause: ngspice's verilator_shim.cpp tests and sets bits with `1 << i` on an int, so bits above 31 alias.

Fix: both vectors stay at or below 32 bits. The 19-bit integrator does not fit beside the 24 code and enable bits, so only its low byte leaves the wrapper. The integrator moves by one step a clock, so readings one clock apart differ by one and the low byte unwraps without doubt into the correction and its sign. The whole integrator is checked in the Icarus benches.

## Other limits of the shim

The shim keeps the last output values in one static array, so two d_cosim instances of the same library in one deck would disturb each other. A deck holds one logic instance.

vlnggen names its library after the first `.v` source it is given. With `.sv` sources it writes a file called `.so` and an object folder `_obj_dir`, and the Makefile renames the library. It also refuses to run where an old inputs.h lies, so the target starts from an empty build/cosim.
