# Gated frame in the model

The behavioural loop represents a gated frame as the transistors make it. The Adler phase
(model/loiva_adler.va) has a gate input. While the gate is high with injection on, the pull is removed
and the rate factor is one, so the phase integrates the free-running detuning and keeps it: over one
reference period T it moves by 2π Δf T. With injection off the gate does nothing, and the phase relaxes
to its start value as in band search.

The deck (loiva/model.py) places the skipped period against its own clocks as the pulse generator places
it against clk62. The logic raises gate on a clk62 edge and holds it for one cycle, and the deck ands it
with the reference period that ends at the next sampling instant.

| Event in each 16 ns clk62 cycle of the deck | Time |
|---|---|
| sampling instant, where the comparators read the held voltages | 2 ns |
| comparator clock (dclk) rises | 2.02 ns |
| clk62 rises, and the logic's outputs follow 0.1 ns later | 8 ns |
| skipped period of a gated frame | 14 to 18 ns, ending at the next sampling instant |

In a gated frame the centre comparator therefore reads A sin(θss + 2π Δf T + φ) against the threshold
that the normal frames' decisions set through the trim. The tests in tests/test_model.py check the
skipped period against clk62 and the logic's schedule, the phase move at +2, -2 and +4 MHz, and the
decisions of a gated frame and the normal frames either side of it.

## Skipped periods at the wrong frames

What was seen: at the bench's 16 ns maximum step, a 200 ns run at 4 MHz with tracking on had its skipped
periods at 62 and 110 ns and lost the third, where the logic's schedule and a run at 0.05 ns put them at
62, 126 and 190 ns. The normal decision after each gated frame also still read the gated phase.

Cause: an XSPICE event sets no analog time point, the d_osc clocks place their edges from the analog time
points, and a comparator (adc_bridge) reads the solution of the last time point before its clock. With
one time point a clock cycle, edges and decisions drift by up to a cycle.

Fix: a level that changes once at every sampling instant while sampling runs (asampling) puts a time
point there. The skipped periods then fall where the logic puts them at 16 ns as at 0.05 ns, and each
decision reads its own frame.

Cost: on the same 2.45 ms run (a cold start and a 1 ms ramp at tt in place of 10 ms), the deck before
gating took 153,672 time points, the deck with the skipped period alone 526,170 and the deck with a time
point at every sampling instant 1,193,685. After each breakpoint ngspice restarts with a tenth of the
last step: in a 1.6 ms run at ss a normal frame took 5 to 12 points, the larger number where the
sigma-delta moved the code, and a gated frame about 35. A 2 ns edge on the
sampling level in place of 1 ps gave 1,357,844 points. A 10 ms ramp now takes about 8.5 million points
and 450 to 480 s, against 0.7 million and 37 s before, and the bench misses its target of 8 CPU minutes a
corner.

## Results

Runs of the model bench (`signoff sim signoff/loiva.toml model`), schematic blocks, model figures.
drift_centre is the largest |Δf| over the half lock range along both ramps, which the gated loop drives
to zero. The earlier loop held the middle of the lock range and its figure (0.006, 0.044 and 0.015 at tt,
ss and ff) was read from there. Read from zero detuning, the rising ramp of that loop gave 0.127 at tt,
in a run of the same fit on the logic before gating.

| Corner | drift_centre | drift_slips | loss_of_lock | dither | bench CPU |
|---|---|---|---|---|---|
| tt | 0.0305 | 0 | 0.2 µs | 0.359 ps | 1,299 s (fit 326 s) |
| ss | 0.0471 | 0 | 0.2 µs | 0.254 ps | 1,247 s (fit 358 s) |
| ff | no figure | no figure | no figure | no figure | 432 s of model runs after the fit, then stopped |

At ff every cold start failed in CENTRE (see below), and the bench stopped at its first ramp. On this model
the logic bench (`signoff sim signoff/loiva.toml logic`) passed its 13 cases with no unknown output in the
reset test, and the bring-up bench (`signoff sim signoff/loiva.toml bringup`) passed both cases, the lock
case reading code 137.00 against the model's zero-detuning code 136.99.

## Dither over the ramps

What was seen: at tt the dither row reads 0.359 ps against 0.3, where the loop that held the middle of
the lock range read 0.196 ps. Reruns of both ramps with the same fit put the worst window of the rising
ramp 100 to 200 µs after lock, with the detuning at -0.254 MHz on average and 0.169 MHz peak to peak
while the trim still moved over three codes (0.359 ps), and that of the falling ramp 200 to 300 µs after
lock at +0.208 MHz and 0.090 MHz peak to peak (0.296 ps). Later windows read 0.17 to 0.29 ps. At ss the
row is met (0.254 ps).

Cause: the worst windows hold two shares of about the same size. In each gated frame the tank free-runs
by 2π Δf T, 5.2 mrad or 0.14 ps at 0.208 MHz, before the next pulses pull it back. The lock point also
moves with the detuning's own dither, 0.090 MHz peak to peak or about 0.15 ps by arithmetic on the map's
slope. The loop holds 0.17 to 0.21 MHz off zero along the ramps, against the drift: the rising ramp sits
below zero and the falling ramp above it. The integrator slews about 30 codes a ms (4/2048 of a code at
each gated decision), the falling ramp at tt needs 7.5 codes a ms, so a quarter more gated decisions must
step one way than the other. The threshold rests on two trim codes 2 mV apart, and a gated frame moves
the centre held voltage by about 5.3 mV a MHz at tt, so the detector's sign changes over about 0.4 MHz,
and the loop settles where that soft transfer gives the bias the ramp needs.

Fix: none in the model. The gated share falls with the detuning that the loop keeps along the drift, so a
finer threshold (a smaller trim step, or the threshold loop's fraction reaching the comparator) or a
faster integrator would reduce it. The dither row stays missed at tt.

## Cold start at ff

What was seen: in the model bench at ff (lock range +24.14 / -10.87 MHz), the cold start of loss_up went
through band search to band 9 code 107 (0.06 MHz), entered CENTRE and failed 1.49 ms into the run with
the trim at 63 and the detuning at -0.46 MHz, so it never locked. The bench therefore gave no figure at
ff.

Cause: the in-lock trim search now runs at the start code, near zero detuning, where the fitted map's
push (0.131 rad a pulse) puts the lock point at -18.0 degrees, 23.4 degrees from the lock point at the
middle of the range (+5.4 degrees). The ramp decks' centre sampler holds at the middle's lock point, with
256 mV of held swing, so the normal frames hold -101.6 mV there. With the worst untrimmed offset of 30 mV
the comparator needs a trim of 66 codes against the end code 63, and the search ends on an end code,
which CENTRE fails. The measured hold instant at ff (378.9 mV sin(theta - 6.8 degrees)) would hold -158.7
mV there and need 94 codes.

Fix: none in the model. The threshold must reach the normal frames' held voltage at zero detuning with
room for the offset, so at ff the trim range or a smaller push (the pulse-width or strength trim) is
needed. drift_centre, drift_slips, loss_of_lock and dither give no figure at ff.
