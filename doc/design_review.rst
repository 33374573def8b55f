Design review
=============

The plan was reviewed against the specification before design work, by reading and arithmetic, and a second reading added C1 to C3. The first closed loop on transistors was then reviewed (S1 to S7), and so was the plan's revision after it (T1 to T5). Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row whose cover is not built yet says so.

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
     - The loop settles on the model fitted at the corner, and the transistor deck starts in lock from the settled state, 1 LSB above it, for 12 reference cycles. A run whose count is not 288 gives no phase or spur figure and fails.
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
