# Tracking logic

The logic registers samp and quad on every clk62 rising edge, and the error e = samp XOR quad comes from these registers. The integrator therefore steps at edge k on the decisions present at edge k − 1. Both lock points give the same sign, since samp and quad both invert between them: 1/1 and 0/0 step up, 1/0 and 0/1 step down.

The integrator holds 8 integer and 11 fraction bits and moves by one fraction LSB a clock, saturating at 0 and at all ones. While it is not tracking it loads its start code on every edge, with a zero fraction or, after CENTRE, half a code, so tracking starts from the preset or from the midpoint.

The sigma-delta adds the fraction to an 11-bit accumulator each clock and registers the integer part plus the carry as the DAC code, saturating at 255. Over 2048 clocks the code averages to the integrator value within one count. The code register keeps the DAC switches to one transition a cycle, and it costs one more clock of delay.

With forced codes (run low), the DAC output is the preset code through a combinational mux until the integrator and the sigma-delta have both loaded it, two clk62 edges after reset, and from then on whenever track_en is low. So the DAC holds the preset before the first clock edge and through reset, and track_en may already be high at reset release. Band, trim and the enables follow their presets in the same way.

Synthesis with yosys (read_slang, the whole logic) gives 431 flip-flops and no latch.
