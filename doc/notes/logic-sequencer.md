# Start-up sequencer

The sequencer in rtl/loiva_sequencer.sv brings the oscillator from reset to tracking at the middle of its lock range. It runs on clk62 and reads the sampler decisions samp and quad, which the logic registers on every clk62 rising edge, and the count of div62 edges, which rtl/loiva_edge_counter.sv makes in the divider's own clock domain with a Gray counter and crosses into clk62 through two flip-flops. Every state length is a count of clk62 cycles from an input of loiva_logic, where the register block will connect.

## States

| State | Code | Enables on | Action | Leaves when |
|---|---|---|---|---|
| idle | 0 | none (forced codes while run is low) | waits for run | run is high |
| BIAS | 1 | bias | bias settles | bias_cycles have passed |
| TRIM | 2 | bias, samp | SAR of the 7-bit trim, one majority of trim_samples decisions a bit | 7 bits done; BAND, or INJECT at the preset band and code with skip_search |
| BAND | 3 | bias, osc, samp, tspc | binary search of the bank at code 128, then of the DAC, one count_window a step after settle_cycles | best residual within fail_tolerance counts (INJECT), else FAIL |
| INJECT | 4 | bias, osc, samp, inj | waits | inject_cycles have passed |
| CENTRE | 5 | bias, osc, samp, inj | lock edges by quad flips, midpoint, lock wait, in-lock trim | TRACK; FAIL at a DAC end with no edge, after centre_limit cycles, or when the in-lock trim ends on an end code |
| TRACK | 6 | bias, osc, samp, inj | integrator on e = samp XOR quad, sigma-delta to the DAC | a slip or a DAC end held end_hold samples: lol, then BAND |
| FAIL | 7 | as on entry | status bit set, outputs held | reset or run low |

In BAND the target count is the window itself, since div62 runs at clk62's rate exactly when the oscillator is at 24 × fref. A higher band lowers the frequency and a higher code raises it. The bank search gives the highest band that is still fast at code 128. The band above it is counted too, and the one of the two whose count at code 128 lies nearer the target is searched first, since its code lies nearer mid-span. The DAC search keeps the best code it counts. When that code leaves more than band_tolerance counts, the other band is searched as well and the better of the two is kept.

CENTRE dwells step_cycles at the start code, then steps the code up one LSB each step_cycles until quad differs from its value at the start code. That code is the upper lock edge. The code returns to the start, quad is taken again once the loop has relocked, possibly at the other lock point, and the code steps down to the lower edge in the same way. A change of samp is never an edge. The midpoint keeps its half code, which the sigma-delta dithers, and after 16 windows with no quad flip the trim search runs again in lock, which nulls the sampler offset and the residual hold-instant skew together.

## Detectors

rtl/loiva_lock_detect.sv counts windows of lock_samples decisions. A window is good when quad did not flip and |ones − zeros| of e is at most lock_balance. steady asserts after lock_windows windows with no flip (CENTRE waits for it), and lock after lock_windows good windows in a row, in TRACK only. Once asserted, lock drops only on a slip or when TRACK ends. lol is sticky until lol_clear and records its cause (a slip or a DAC end).

## Lengths

| Input | Design value | Unit |
|---|---|---|
| bias_cycles | 256 | clk62 cycles |
| trim_samples | 64 | decisions a trim bit |
| settle_cycles | 32 | clk62 cycles after a band, code or trim change |
| count_window | 6144 | clk62 cycles (0.98 MHz a count) |
| band_tolerance, fail_tolerance | 2, 4 | div62 counts (2 and 4 MHz) |
| inject_cycles | 64 | clk62 cycles |
| step_cycles | 128 | clk62 cycles a CENTRE step |
| centre_limit | 65536 | clk62 cycles |
| lock_samples, lock_windows, lock_balance | 64, 16, 16 | decisions, windows, decisions |
| end_hold | 1024 | decisions |

## Verification

| Test | What it checks | Run |
|---|---|---|
| tests/rtl/tb_loiva_logic.sv | forced codes, integrator direction at both lock points, saturation, reset and the two-edge load | Icarus, pytest |
| tests/rtl/tb_loiva_sigma_delta.sv | mean code against the fraction, saturation | Icarus, pytest |
| tests/rtl/tb_loiva_edge_counter.sv | counts at div62 rates of 0.96 to 1.04 × clk62 within one count, one Gray bit an edge, a stopped divider | Icarus, pytest |
| tests/rtl/tb_loiva_trim_search.sv | trim within one code of the null, with noise, end codes flagged | Icarus, pytest |
| tests/rtl/tb_loiva_lock_detect.sv | lock at 16 windows, balance limits 24 to 40 of 64, slip, lock kept through unbalanced windows, DAC end hold | Icarus, pytest |
| tests/rtl/tb_loiva_sequence.sv | eight start-ups on a discrete-time loop in SystemVerilog at the design lengths: residuals of ±1 and ±2 MHz at fL of 6 and 14 MHz, the other lock point, slip and relock, a drift to the DAC end, a DAC end in CENTRE, a reference 4 % high | Icarus, pytest, about 100 s |
| tests/rtl/tb_loiva_reset.sv | no output unknown in or after reset with unknown or random pins | Icarus, pytest and the `logic` bench |
| benches/logic.py | the reset test and ten cases on the behavioural model (tests/cases/logic_cases.toml) | `logic` bench, about 2 CPU minutes |

The model cases use builds with a 1536-cycle count window (3.9 MHz a count), so a band search takes 0.34 ms of model time instead of 1.4 ms. The cases on band-search residuals start CENTRE from a preset band and code whose residual is exact; search_to_lock, the relock and the DAC-end cases run the search itself.
