Design review
=============

The plan was reviewed against the specification before design work, by reading and arithmetic, and a second reading added C1 to C3. The first closed loop on transistors was then reviewed (S1 to S7), and so was the plan's revision after it (T1 to T5). The loop at every corner was reviewed next (U1 to U5), and the revision that answered it (V1 to V5). The loop's read cycles and the detector's target were reviewed next (W1 to W4), and a divider fault at 125 °C added X1, and the model's detector X2 and X3. Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shorting injector makes the lock characteristic repeat every half cycle, so a slip swaps the lock point and inverts the centre sampler's sign. Past the lock range the sign alternates in short runs, the balance test declares lock and the integrator sees zero mean.
     - serious
     - A quadrature sampler reads the tank about 40 ps after the centre one. The error is e = samp XOR quad, the sign of the detuning at either lock point, and a quad flip is a slip.
     - ``logic`` locks at the other zero crossing and raises lol on a slip, and the RTL tests check e at both lock points. ``model`` raises lol within 2 µs of a detuning 20 % past the lock range.
   * - R2
     - CENTRE took a clean reversal of samp at the lock centre for a lock edge, so the midpoint could land near −0.5 fL and the in-lock trim would keep it there.
     - serious
     - An edge is a quad flip only. Sweeps go outward from the start code.
     - ``logic`` from band-search residuals of ±1 and ±2 MHz at fL of 6 and 14 MHz, final detuning within 0.1 fL and trim off its end codes. The planted fault tests/faults/logic-centre-edge-on-samp.patch is caught there.
   * - R3
     - Powering down div2 after band search removes its input capacitance from the tank, which moves the frequency by more than the lock range leaves.
     - serious
     - div2 has no enable and runs in every state. Only the TSPC stages power down.
     - div2 has no enable. ``osc`` prints the frequency step when the TSPC enable toggles (row tspc_step).
   * - R4
     - The sampler clock taken at the NAND edge samples 38 degrees before the pulse centre, beyond the trim range, and the pulse half-width moves with corners.
     - serious
     - The centre sampler is clocked from the delay line's middle tap through a replica of the injector driver.
     - ``lock`` prints the centre hold instant against the phase-response zero at both temperature ends (rows hold_drift and hold_skew).
   * - R5
     - With a 60 to 70 MHz band step and about 50 MHz of drift, a DAC span of 110 to 150 MHz runs out during a ramp from either temperature end, and CENTRE has no exit at a DAC end.
     - serious
     - Span at least the band step plus twice the drift in every band (185 MHz at 6.0 GHz). The integrator saturates, a DAC end held for 1024 samples raises lol, and CENTRE has a cycle limit.
     - ``osc`` judges dac_span band by band, ``model`` ramps from both temperature ends with the code placed worst, and ``logic`` forces a DAC end in TRACK and in CENTRE.
   * - R6
     - Reading the spur needs 200 steps a cycle, so a long closed-loop run at that step passes the CPU budget, and a 90 degree start sits on the unstable point.
     - serious
     - Start at 60 degrees, settle, then read 10 reference cycles. Preset the tracking code 2 LSB off so the run shows a correction of the right sign. The measured rate of 50 to 68 time points a second made 0.4 µs of settling unaffordable, and the phase settles within about five pulses at tt and ff, so the bench settles for 50 ns.
     - ``loop`` at each corner. Its CPU time is recorded in doc/cpu_time.md.
   * - R7
     - The spur estimate ignored the centring error that the plan itself allowed, which is up to 2 MHz at fL = 8 MHz.
     - minor
     - The centring budget is tightened to 0.16 fL by mid-tap clocking, sigma-delta dither and the in-lock trim.
     - ``loop`` reads the spur with the preset code 2 LSB off centre.
   * - R8
     - A ±0.5 LSB bang-bang limit cycle adds about 0.66 ps of deterministic phase wander inside the jitter band, unseen by the random-jitter estimate.
     - minor
     - First-order sigma-delta of the fraction bits into the vdac pole, with an integrator step of 2^-11 LSB.
     - The RTL tests check the sigma-delta average. The phase wander on the model is not run yet.
   * - C1
     - The StrongARM weighs its input over a window after the clock edge, which the replica driver does not match. Its drift over temperature moves the sampled null by a few ps after the in-lock trim.
     - serious
     - Closed by the track-and-hold front end (S1). The comparator decides on a held voltage, so its aperture no longer sets the sampling instant.
     - ``lock`` prints the hold instants against the phase-response zero at both temperature ends, and ``sampler_timing`` the hold instant against the track clock.
   * - C2
     - With a quad delay under 21 ps or over 62 ps, quad names the lock point up to only one lock edge, and CENTRE finds a wrong midpoint.
     - serious
     - The quad delay must lie between 25 and 58 ps at every corner. The pulse generator gives 27 ps at ff and 51 ps at ss.
     - ``lock`` prints the quad delay at the corner and both temperature ends (row quad_delay).
   * - C3
     - Changing the time step from 50 to 200 steps a cycle raises the simulated LC frequency by about 7.4 MHz, more than the lock range leaves, so the loop slips during the spur reading.
     - serious
     - Code search, settling and spur reading all use the same maximum step of 200 a cycle.
     - ``loop`` (one maximum step for every transient it runs).
   * - S1
     - The samplers decided at their comparator's aperture, about 133 ps after the clock, near the tank's peak. Both samplers then named the lock point instead of the detuning, and the integrator saw no correction.
     - serious
     - A track-and-hold front end before each StrongARM. The sampling instant is the opening of the front end's switch, timed by a replica of the injector driver. C1 is closed by this change.
     - ``lock`` (hold instants against the phase-response zero at both temperature ends), ``loop`` (held voltage at each decision).
   * - S2
     - The sampler clocks were gated by the divide-by-four select, so the samplers loaded and kicked the tank at one pulse in four, a pattern at 62.5 MHz.
     - serious
     - The front ends toggle at every pulse and only the comparators decide at every fourth. The loop reads 12 reference cycles.
     - ``loop`` prints the largest sideband at 62.5, 125 and 187.5 MHz (row subharmonic, at most −40 dBc).
   * - S3
     - A DAC code moved the oscillator 1.8 to 2.5 MHz, up to half the lock range at ss, because the DAC range sat on the varactor's steep step.
     - serious
     - The varactor is sized for the span and its capacitance step is spread over the DAC range. The largest code step is held to 1.0 MHz.
     - ``osc`` at every corner (row code_step).
   * - S4
     - The output buffer gave 0.31 V of swing at ss into 100 fF.
     - serious
     - The buffer was redesigned for full swing at the slow corner.
     - ``buf`` at every corner (rows buf_swing and buf_duty).
   * - S5
     - The transistor loop could show neither tracking nor a settled spur, it printed a spur from a run that slipped, and CI took 55 minutes on 8 cores.
     - serious
     - The loop settles on the model fitted at the corner, and the transistor deck starts in lock from the settled state, half an LSB above it (V3), for 12 reference cycles. A run whose count is not 288 gives no phase or spur figure and fails.
     - ``loop`` and ``step`` at every corner, and doc/cpu_time.md.
   * - S6
     - The lock range at ss was about 5 MHz against the ±4 MHz rows.
     - moderate
     - The injector is sized for at least 6 MHz each way at every corner.
     - ``lock`` at every corner (rows lock_up and lock_down).
   * - S7
     - Each pulse pushed the phase even at the lock centre, so the lock range was lopsided and missed −4 MHz at ss.
     - serious
     - The push was traced and the hold instant is aimed at the zero of the phase response, not at the pulse centre.
     - ``lock`` at every corner (range each way and the centre's skew).
   * - T1
     - Hold capacitors switched on and off the tank would make a 250 MHz spur that centring cannot remove.
     - serious
     - A dummy switch onto an equal capacitor is closed while the main switch holds, so the tank sees one load, and the front ends toggle in every state after BIAS.
     - ``osc`` with the front ends toggling (rows frontend_sideband and frontend_shift).
   * - T2
     - A continuous Adler model with the pull taken from the lock range decays faster than the pulses do, so its step response differs by 28 % or more.
     - serious
     - The model's pull is fitted so that its phase change over one reference period equals the per-pulse response of the lock bench.
     - The fit's known-answer test (K = 0.2 decays 0.6 a period) and ``step`` at every corner (row model_agreement).
   * - T3
     - The switch opens at its own threshold crossing, which moves with the tank common mode and the threshold, not at the gate's mid-swing.
     - serious
     - The hold instant is timed at the switch's threshold crossing, with a fast last stage and a switch whose RC is under 1 ps.
     - ``lock`` (row hold_drift at most 1 ps from −40 to 125 °C, and the static skew inside the trim range).
   * - T4
     - The revised CPU table did not add up at the loaded CI rate of 51 time points a second.
     - serious
     - 100 steps a cycle in loop and step, an entry of under 10 ns from a settled tank, three time constants for the step, and lighter mismatch benches.
     - doc/cpu_time.md, from the CI run.
   * - T5
     - A 1 LSB start offset is smaller than the transistor deck's own frequency errors from the time step and from a bare operating point.
     - moderate
     - The model's tank table stays in the simulator's own frame at the bench's step, and the whole deck starts its slow nodes from a settled, oscillating tank-deck run. Each decision's held voltage is compared with the model's.
     - ``loop`` at every corner (row held_error, at most 10 mV).
   * - U1
     - Each pulse pushes the phase at the middle of the lock range (0.157 rad at tt), so the 250 MHz spur is about −32 dBc, the range is lopsided and the phase-response zero moves about 7 ps over temperature.
     - serious
     - The pulse node is held from refn between pulses (0.015, −0.031 and 0.168 rad at tt, ss and ff on the lock bench). An injection-strength trim brings ff under 0.03 rad (V1).
     - ``lock`` prints the push at the corner (push_rad) and the range each way (rows lock_up and lock_down). The push row itself comes with the strength trim, which is not built yet. ``loop`` reads the spur.
   * - U2
     - The DAC span was judged on the drift at code 0, where it is smallest, so dac_span read +14 to +39 MHz while the model's ramp drove the DAC to its end at every corner.
     - serious
     - The bank step is 0.65 of the first cut, the varactor tap's lower leg is mostly rsil and the sections are 21 µm. dac_span is the smaller placement side less half the step to the next band, from codes 0, 128 and 255 at both temperature ends.
     - ``osc`` (row dac_span, with a known-answer test of its arithmetic), ``model`` (rows drift_centre and drift_slips).
   * - U3
     - No model row saw the detector's drift, and the loop's decision check read three decisions 1 LSB above the centre with the trim at 0, so it judged the hold skew rather than the detector.
     - serious
     - The loop's model carries the measured hold instants at the corner and ends its settle with the in-lock trim search. The transistor run starts with that trim, half an LSB above the settled code. The lock bench reads the detector 2 LSB either side of its centre with the trim that nulls it.
     - ``lock`` (row detector_wrong at the corner and both temperature ends), ``loop`` (rows decision_sign and held_error). The model bench's drift rows on the measured detector are not built yet.
   * - U4
     - The model's tank table and the whole transistor deck described different tanks, 28.6, 9.7 and 33.7 MHz apart at tt, ss and ff, mostly because the table's decks drove the band bits from ideal sources while the kit buffers on the bank's switch gates rode the tank.
     - serious
     - Each bank switch gate sits behind a local RC of a kit resistor and a MIM. The tank decks, and so the model's table, drive the bits through loiva_top's own buffers and wire loads.
     - ``osc`` (row bit_driver), ``loop`` (row table_offset). The map's slope from small steps at the lock point is not built yet (row model_agreement).
   * - U5
     - The sampler's coupling node follows the tank amplitude (55 fF onto 50 kΩ) and settles over 2 to 5 ns, so frontend_shift misses and short runs start off.
     - moderate
     - A stiffer bias or a buffer, with its cost to the tank's Q, and a bootstrapped track gate.
     - Not built yet. ``osc`` (row frontend_shift) and ``sampler_timing`` (row sampler_rc) will cover it.
   * - V1
     - A replica-biased rail for the injector driver has no headroom at ss (Vcm + Vth is 0.95 to 1.0 V of 1.14 V) and cannot hold the strength over temperature.
     - serious
     - The driver stays on vdd. The switch and its dummies come in slices with their own last stages and enables, and the sequencer drops slices until the lock range that CENTRE measures falls in a window.
     - Built in slices of 1, 1, 2 and 4 eighths with a trim in CENTRE (a window of 20 to 28 codes and a floor of 5 eighths, which the tracking dither sets) and run on every bench, then kept aside (commits 53225cb, 690f51a, 299e123 and d38038a on main, reverted by 3f40c43), since decision_sign missed at ss with the re-cut pulse generator (doc/notes/strength-trim-kept-aside.md). In the design: not built. ``lock`` (push and range at the trimmed strength), ``logic`` (the trim's cases) and ``model`` (row dither at the trimmed strength) will cover it.
   * - V2
     - The in-lock trim cancels a time skew with a voltage, which holds at one amplitude only, so a trim found cold leaves 0.47 of the half range at 125 °C at tt.
     - serious
     - A skew above about 1 ps is trimmed in time on the hold clock, searched in lock, and the voltage trim keeps the comparator's offset.
     - ``lock`` prints the detector's zero at both temperature ends in units of the half range (detector_zero_end). Its row and the time trim are not built yet. With the strength trimmed (kept aside), the zero still moved 5.3 ps from −40 to 125 °C at tt, following the switch's strength rather than the push, so a time trim found once at the corner's temperature would leave 0.22 of the half range hot (doc/notes/lock-hold-drift-trimmed.md).
   * - V3
     - The spur budget left out the front ends' 250 MHz share, and the loop read its cycles a whole LSB off centre.
     - serious
     - Push at most 0.03 rad, the front ends' share at most −50 dBc and 0.5 MHz of detuning, −40.1 dBc in phase. The transistor run starts half an LSB above the settled code.
     - ``loop`` (row spur), ``osc`` (row frontend_sideband).
   * - V4
     - Folding the phase step into the loop's run would hold CI's critical path near 50 minutes.
     - serious
     - Loop and step stay two benches. The step bench's transistor run starts in lock with the reference advanced 30°, so its entry is the step. The detector check uses the map runs' own held voltages.
     - doc/cpu_time.md, from the CI run.
   * - V5
     - The end-temperature hold instants carry the end maps' fit error (6.5 ps between a two- and a three-harmonic fit at ff, −40 °C).
     - serious
     - An end's hold instant enters the model only when two fits of its map agree on the zero within 0.5 ps, and the bench prints the spread.
     - Not built yet. ``lock`` and the model's tests will cover it. Hand runs at tt on the four-slice injector put the zero of 13-pulse end maps within 0.13 ps of the bench's 7-pulse fits at both ends (doc/notes/lock-hold-drift-trimmed.md); the bench does not print the spread yet.
   * - W1
     - The detector targets the middle of a lopsided lock range, not zero detuning. At ff the range is +25.15 / −12.07 MHz, so its middle lies 6.5 MHz from 24 × fref, and the sawtooth of that detuning alone is about −31.7 dBc.
     - serious
     - Pulse gating. One pulse in GATE_PERIOD is skipped before a decision, so the gated frame's held voltage against the normal frames' gives the sign of the free-running detuning with the same front end at the same instant, and a threshold loop on normal frames tracks the normal frames' held voltage.
     - The pulse generator skips the pulse on its gate input, and ``lock`` reads the gated step against detuning at the corner and both temperature ends (row gate_zero, within 0.25 MHz at every corner). The logic, the model and the loop with the gated detector were built and run (commits 7ddf6b8 to f4202fd, 0eb347b to 8c540df and 3f3084c to eb6abd9 on main) and kept aside by 2d170a8, since at ff the in-lock trim cannot reach the normal frames' held voltage at the zero-detuning lock point (doc/notes/gated-detector-kept-aside.md). In the design: the logic does not gate yet.
   * - W2
     - The transistor run reads its spur where the model put it. At tt the read cycles sit 3.8 MHz from 24 × fref, since the whole deck lies 5.2 MHz off the model's table and the model settles at the middle of its range.
     - serious
     - Read at the code where the transistor deck's own zero detuning lies, found by short whole-deck runs in lock.
     - ``loop`` prints the read's detuning from the tank phase's slope between pulses (row read_detuning). The search by short runs was built and run with the gated detector and kept aside with it, since the ungated decisions step the code up at zero detuning. In the design: the read stays at the model's start.
   * - W3
     - The spur is read on the tank, whose AM the buffer strips. At tt the tank's sideband is −34.0 dBc and ckp − ckn's −37.3 dBc.
     - serious
     - The spur row reads ckp − ckn. The tank's spectrum and phase-only sidebands are printed beside it.
     - ``loop`` (rows spur and tank_pm_spur). At ss the buffer's own output turned out to carry a sideband far above the tank's (doc/notes/loop-spur-output.md).
   * - W4
     - Each pulse raises the tank envelope by about 8 % at tt.
     - moderate
     - The dummies' complement on time with the pulse.
     - ``lock`` (row am). The cause was found (the dummies' late complement), but a complement on time cut the lock range at ss to +0.69 / −3.26 MHz, so it was taken out again (doc/notes/inj-envelope-rise.md). Not met.
   * - X1
     - div2 stops dividing near 6.0 GHz at ff, 125 °C, at every supply: its latches lose hold gain and no longer free-run.
     - serious
     - Hold pairs of 6 µm, twice the track pairs.
     - ``osc`` row divider_hot.
   * - X2
     - The model's drift ramps held the front ends at the phase-response zero.
     - serious
     - The ramps read held curves measured at −40 °C, the corner and 125 °C.
     - ``model`` row drift_centre; at ss, −40 °C, the trim falls short (doc/notes/model-drift-measured-holds.md).
   * - X3
     - Walk-fitted held curves hid a hold skew that runs the trim off its end at tt.
     - serious
     - Held values from locked tank decks; three hold timings tried, none meets tt and ss.
     - ``model`` drift_failures, ``locked`` held_locked. Not met.
