# Tracking logic

The logic registers samp and quad on every clk62 rising edge, and the error e = samp XOR quad comes from these registers. The integrator therefore steps at edge k on the decisions present at edge k − 1. Both lock points give the same sign, since samp and quad both invert between them: 1/1 and 0/0 step up, 1/0 and 0/1 step down.

The integrator holds 8 integer and 11 fraction bits and moves by one fraction LSB a clock, saturating at 0 and at all ones. While track_en is low it loads the preset DAC code with a zero fraction on every edge, so tracking starts from the preset.

The sigma-delta adds the fraction to an 11-bit accumulator each clock and registers the integer part plus the carry as the DAC code, saturating at 255. Over 2048 clocks the code averages to the integrator value within one count. The code register keeps the DAC switches to one transition a cycle, and it costs one more clock of delay.

The DAC output is the preset code whenever track_en is low, through a combinational mux, so with track_en low it holds the preset before the first clock edge and through reset. Band, trim and the enables follow their presets in the same way until the sequencer takes them over.

Synthesis with yosys (read_slang) gives 40 flip-flops: 19 for the integrator, 19 for the sigma-delta and 2 for the sampler decisions.
