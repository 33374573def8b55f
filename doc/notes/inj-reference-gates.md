# The lock bench's reference: front-end clocks and the injector's gate drivers

The per-pulse map compares the pulsed tank with a reference tank that is left alone, so every load that differs between the two decks, other than the injection itself, reads as push. A frequency offset Δf between the two tanks adds 2π Δf / 250 MHz to every point of the map: 0.025 rad a MHz.

The earlier slice cut used the pulsed deck itself with every slice off as the reference (the pulse generator runs, the front ends toggle), which costs as much as a pulsed deck. A cheaper reference replays the front ends' track and comparator clocks (trkc, trkq, dclk), taken from the first pulsed run at that temperature, into a deck without the pulse generator.

## First try: the injector's gates on ideal sources

Quiet tank frequency over 3 to 19.5 ns at tt, 27 °C, band 6, against the same first pulsed run's clocks (hand runs in build/ref_check_tt):

| Reference | Tank | Against the running pulse generator |
|---|---|---|
| pulse generator running, every slice off | 5.98189 GHz | |
| front ends' input stages on the replayed clocks, injector gates on ideal sources | 5.98300 GHz | +1.11 MHz |
| the same with whole samplers | 5.98290 GHz | +1.01 MHz |
| input stages, the slices' own last stages holding the gates | 5.98202 GHz | +0.13 MHz |
| whole samplers, the slices' own last stages holding the gates | 5.98193 GHz | +0.04 MHz |

On the same pulsed run at full strength, the ideal-gate reference gave a push of +0.0556 rad against +0.0257 with the pulse generator running (range +12.69 / −8.26 against +11.45 / −9.40 MHz).

Cause: while the injector is off, its dummies are on, and each slice's pair joins outp and outn through its own pulse_b node. On an ideal source that node is an AC ground and the dummies are a plain shunt. The slice's complement inverter gives the node an impedance comparable to the dummies' reactance at 6 GHz, which changes the differential load. The switch's gate node and its pull-downs act the same way on a smaller scale. The committed bench's quiet deck also put the injector's gates on ideal sources, and its front ends held, so its push carries both loads.

Fix: the reference keeps whole samplers on the replayed clocks, and the slices' last stages (the pulse generator cut at the pulse and pulse_b nodes, loiva/lock.py MapDeck.driver_lines) hold the injector's gates. Their inputs are tied at the levels they have with every slice off: each stop node high, and refn and start_n high. The rest of the pulse generator is left out.

At ff, −40 °C, the same comparison on the lock bench's own reference (build/run_inj2_lock_ff) against a hand run with the pulse generator running (build/ref_check2_ff) gave 6.00560 against 6.00534 GHz, +0.26 MHz. On the bench's pulsed runs the two references give pushes 0.009 to 0.012 rad apart (0.0519 against 0.0395 rad at 3 eighths, inj-slices.md), more than the frequency offset alone, and the bench's fits leave three times the residual. So the bench's push at ff is high by about 0.01 rad. It was not found why ff leaves more than tt; the replayed refn and start_n, which the reference ties high, are the next suspects.

## Two faults on the way

- The input stages leave the comparator outputs unconnected, and their wire loads then stood alone on floating nets, so the operating point failed ("trouble with node iref"). Those wire loads go with the comparators.
- The replayed clocks' corners are breakpoints, and at a breakpoint ngspice wrote two time points that agree to the default 11 digits, so the reader refused the trace ("time does not rise"). The reference writes with 16 digits (set numdgt=16).
