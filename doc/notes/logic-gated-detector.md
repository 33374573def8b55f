# Gated detector in the logic

The logic drives the pulse generator's gate input. While gating runs it raises gate on a clk62 rising edge for exactly one cycle, in the first frame of the run and then every GATE_PERIOD/4 decision frames (GATE.PERIOD, 16 reference pulses at reset). The pulse 6 ns after that edge is the one before the next sampling pulse, so the pulse generator skips it, and the decision that the next edge registers is flagged as gated. The flag is registered with samp and quad, so every decision carries its own frame's kind.

| Decision | Acts on | Rule |
|---|---|---|
| normal | threshold loop (rtl/loiva_trim_loop.sv) | a 7-bit trim with 4 fraction bits, up by 1/16 of a code when samp is 1, down when it is 0 |
| gated | tracking integrator (rtl/loiva_track.sv) | e = samp XOR quad, e high steps the code down by GATE_PERIOD/4 fraction LSBs |
| either | lock detector | quad flips are slips at every decision; the windows and the balance of e count gated decisions while gating runs |

Gating runs while inj_en and samp_en are high and the sequencer is in CENTRE's zero search or TRACK. With RUN low it runs with CONTROL.TRACK, which the forced wrapper (rtl/loiva_cosim.sv) uses, and the threshold loop then starts from the forced trim.

## Loop gain

An update every GATE_PERIOD/4 frames with the old step of one fraction LSB would slew 1.9 codes a ms at a period of 64, about a fifth of the 165 °C ramp's drift. The step is therefore GATE_PERIOD/4 fraction LSBs (2, 4, 8 or 16), which keeps the slew of one LSB a frame, 0.022 MHz/µs at 0.73 MHz a code, four times the worst drift. The limit cycle that this leaves is 16/2048 of a code (6 kHz) at a period of 64.

## Threshold loop

A bare up/down trim sees each change two decisions late (the trim register, the comparator, the decision register), so it swings over two to three codes, about 4 mV peak to peak at 2 mV a code. A gated frame at 0.5 MHz of detuning moves the held voltage only about 5 mV (2 pi df T on 0.4 V), so that swing would decide many gated frames. The trim therefore moves by 1/16 of a code a normal decision and rests on the two codes either side of the held voltage, changing code about every 16 decisions. It still slews about 6 mV a µs, far above the drift of the held voltage over the ramp.

## CENTRE

The lock-edge sweep is kept as the range check: both edges must be found, and a DAC end with no slip still fails with cause 3. From the lower edge the code returns to the start code, the logic waits for steady lock and repeats the trim search there, which starts the threshold loop at the normal frames' held voltage (cause 4 if it ends on an end code). The zero search then runs the integrator on gated decisions with a step four times the normal one, and enters TRACK at the first change of sign of the gated error. A DAC end held END_HOLD decisions in the zero search fails with cause 3, and CENTRE_LIMIT bounds the whole state as before. The middle of the edges is no longer used, so the half-code load from CENTRE is gone.

## Results

| Run | Source | Result |
|---|---|---|
| tests/rtl/tb_loiva_logic.sv | Icarus | gate on edges 0 + 2k, 4k, 8k and 16k at periods 8 to 64, one cycle long, flag on the next decision; every normal decision moves only the trim and every gated one only the integrator, at all four samp and quad pairs and every period |
| tests/rtl/tb_loiva_sequence.sv | Icarus, behavioural loop with the gated frame | eleven start-ups centred within 0.008 of fL, with a push of 0.05 rad a pulse and a hold 0.1 rad early that put the middle of the range 0.25 fL off zero detuning (0.001), and at periods 8 and 64 (0.000, −0.008); at a period of 64 a drift of 8 MHz/ms over 0.48 ms followed with no slip at −0.007 |
| the same, with a model that fires every pulse | Icarus | five start-ups more than 0.1 of fL off centre (up to −0.392), so the centring comes from the gated frame |
| tests/rtl/tb_loiva_cosim.sv | Icarus | the forced wrapper gates on bit 0 every fourth clock, moves integrator bits 7:1 on gated decisions only, and walks the trim from the preset |

The logic bench runs on the model in loiva/model.py, whose samplers do not yet skip a pulse when gate is high. On that model a gated decision equals a normal one, so the integrator holds the start code and the lock cases keep their residual: `signoff sim signoff/loiva.toml logic` gave 9 misses of 13 (residual_fl6_plus1 ended at 0.169 of fL with both lock edges found at +6.10 and −6.23 MHz), no unknown output in the reset test, and 122 CPU seconds. Those cases stay in as misses until the model gates.

To check the cases themselves, a copy of the tree whose model adds 2 pi df T to the centre front end's held phase while the sequence wrapper's gate bit is high (a change to loiva/model.py that is not part of this design) ran all 13 cases of tests/cases/logic_cases.toml: every case passed, the lock cases with |dw/wL| at most 0.005, hold_late_both_loops at 0.001 with the trim at −23 against 5 at the pulse centre, and the `bringup` bench passed both cases on it.

With the planted fault tests/faults/logic-centre-edge-on-samp.patch, CENTRE takes a change of samp for a lock edge, and the bench's range check fails residual_fl6_plus1 on its lower edge at −0.06 MHz against a lock range of 6 MHz, on the model as it stands.

Synthesis with yosys (read_slang) gives 444 flip-flops in loiva_logic and 631 in loiva_control, with no latch. The stock flow (`make flow` on 2 cores, 577 CPU seconds) routed loiva_control with 5,451 cells and no DRC, antenna or routing violation, and the `flow` bench gave 0.334 ns of slack at the slow corner and 0.165 ns at the fast one.
