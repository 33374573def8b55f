# Registers

The logic is controlled through an APB3 slave (rtl/loiva_apb.sv) clocked by pclk, which is clk62 (62.5 MHz, ref ÷ 4), and reset by presetn, which is rstn. rtl/loiva_control.sv joins it to the control logic (rtl/loiva_logic.sv) and is the top of the logic. Every register is 16 bits wide at an even byte address in a 64-byte space. The slave has no wait states, so pready is always high and a transfer takes a setup and an access cycle. A transfer to an address outside the map (any odd address among them) ends with pslverr high. A read of it returns zero and a write to it changes nothing. prdata is zero outside the access phase of a read.

## Access types

| Access | Meaning |
|---|---|
| RW | read and write |
| RO | read only. A write is accepted with no error and changes nothing |
| RC | read only, and cleared by the read that returns it |

Reserved bits read as zero and ignore writes.

## Map

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000 | start, search skip, tracking enable and forced enables |
| 0x02 | FORCE | RW | 0x0080 | forced band and DAC code |
| 0x04 | FORCE_TRIM | RW | 0x0000 | forced trim code |
| 0x08 | BIAS_CYCLES | RW | 256 | BIAS length |
| 0x0A | TRIM_SAMPLES | RW | 64 | samples in each majority of the trim search |
| 0x0C | SETTLE_CYCLES | RW | 32 | wait after each band, code or trim change |
| 0x0E | COUNT_WINDOW | RW | 6144 | band-search counting window |
| 0x10 | TOLERANCE | RW | 0x0402 | band-search tolerances |
| 0x12 | INJECT_CYCLES | RW | 64 | INJECT length |
| 0x14 | STEP_CYCLES | RW | 128 | CENTRE dwell at each code |
| 0x16 | CENTRE_LIMIT_LOW | RW | 0x0000 | CENTRE cycle limit, bits 15:0 |
| 0x18 | CENTRE_LIMIT_HIGH | RW | 0x0001 | CENTRE cycle limit, bits 19:16 |
| 0x1A | LOCK_WINDOW | RW | 0x1040 | lock detector window |
| 0x1C | LOCK_BALANCE | RW | 16 | lock detector balance |
| 0x1E | END_HOLD | RW | 1024 | samples at a DAC end before loss of lock |
| 0x20 | STATUS | RO, RC | 0x0000 | state, lock, loss of lock and failure |
| 0x22 | BAND | RO | 0x0000 | bank code |
| 0x24 | INTEG_INT | RO | 0x0000 | integer part of the tracking integrator |
| 0x26 | INTEG_FRAC | RO | 0x0000 | fraction of the tracking integrator |
| 0x28 | TRIM | RO | 0x0000 | sampler trim code |
| 0x2A | COUNT_LOW | RO | 0x0000 | last band-search count, bits 15:0 |
| 0x2C | COUNT_HIGH | RO | 0x0000 | last band-search count, bits 17:16 |
| 0x2E | SEARCH_ERROR | RO | 0xFFFF after a search starts | least band-search error |

Every length is a count of clk62 cycles, except TRIM_SAMPLES, LOCK_WINDOW and END_HOLD, which count sampler decisions (one a clk62 cycle), and the tolerances, which count div62 edges. The reset lengths are those of the architecture, which the sequencer wrapper rtl/loiva_cosim_sequence.sv also takes as its defaults. The logic bench shortens COUNT_WINDOW to 1536 and the tolerances to 0 and 1 for its model runs. The lengths are read while the sequencer runs, so change them only while CONTROL.RUN is low.

## Fields

| Register | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|
| CONTROL | 0 | RUN | RW | 0 | 1 starts the sequencer from BIAS. 0 returns it to idle and puts the forced codes and enables on the outputs |
| CONTROL | 1 | SKIP | RW | 0 | skip BAND and start INJECT from FORCE.BAND and FORCE.DAC after the trim |
| CONTROL | 2 | TRACK | RW | 0 | with RUN low, track from the forced DAC code |
| CONTROL | 12:8 | ENABLES | RW | 0 | forced enables while RUN is low: bias (8), osc (9), inj (10), samp (11), tspc (12) |
| FORCE | 7:0 | DAC | RW | 128 | forced DAC code, and the start code of a skipped search |
| FORCE | 11:8 | BAND | RW | 0 | forced band, and the start band of a skipped search |
| FORCE_TRIM | 6:0 | TRIM | RW | 0 | forced trim code, two's complement |
| BIAS_CYCLES | 15:0 | CYCLES | RW | 256 | |
| TRIM_SAMPLES | 7:0 | SAMPLES | RW | 64 | |
| SETTLE_CYCLES | 11:0 | CYCLES | RW | 32 | |
| COUNT_WINDOW | 15:0 | CYCLES | RW | 6144 | the count at exactly 24 × fref, 0.98 MHz a count at 6144 |
| TOLERANCE | 7:0 | BAND | RW | 2 | error in counts beyond which the other bracketing band is searched |
| TOLERANCE | 15:8 | FAIL | RW | 4 | error in counts beyond which band search fails |
| INJECT_CYCLES | 11:0 | CYCLES | RW | 64 | |
| STEP_CYCLES | 11:0 | CYCLES | RW | 128 | |
| CENTRE_LIMIT_LOW | 15:0 | CYCLES | RW | 0 | limit 65536 at reset |
| CENTRE_LIMIT_HIGH | 3:0 | CYCLES | RW | 1 | |
| LOCK_WINDOW | 7:0 | SAMPLES | RW | 64 | samples in each lock window |
| LOCK_WINDOW | 12:8 | WINDOWS | RW | 16 | windows with no quad flip before lock |
| LOCK_BALANCE | 7:0 | BALANCE | RW | 16 | largest imbalance of e in a window |
| END_HOLD | 11:0 | SAMPLES | RW | 1024 | |
| STATUS | 2:0 | STATE | RO | 0 | 0 idle, 1 BIAS, 2 TRIM, 3 BAND, 4 INJECT, 5 CENTRE, 6 TRACK, 7 FAIL |
| STATUS | 4 | LOCK | RO | 0 | lock in TRACK |
| STATUS | 5 | STEADY | RO | 0 | lock windows met with no slip |
| STATUS | 8 | LOL | RC | 0 | sticky loss of lock |
| STATUS | 9 | LOL_CAUSE | RO | 0 | cause of the last loss of lock: 1 a DAC end, 0 a slip |
| STATUS | 11 | FAIL | RO | 0 | sequencer in FAIL |
| STATUS | 14:12 | FAIL_CAUSE | RO | 0 | 0 none, 1 band search, 2 CENTRE cycle limit, 3 DAC end in CENTRE, 4 trim on an end code |
| BAND | 3:0 | BAND | RO | 0 | band on the bank |
| INTEG_INT | 7:0 | INTEGER | RO | 0 | integer part; the read holds the fraction for INTEG_FRAC |
| INTEG_FRAC | 10:0 | FRACTION | RO | 0 | fraction held by the last INTEG_INT read, in 1/2048 of a code |
| TRIM | 6:0 | TRIM | RO | 0 | trim code on the sampler, two's complement |
| COUNT_LOW | 15:0 | COUNT | RO | 0 | div62 edges in the last window; the read holds bits 17:16 for COUNT_HIGH |
| COUNT_HIGH | 1:0 | COUNT | RO | 0 | bits 17:16 held by the last COUNT_LOW read |
| SEARCH_ERROR | 15:0 | ERROR | RO | 0xFFFF | least \|count − window\| of the current or last band search, 0xFFFF when larger or before a count |

LOL is set by the sequencer on a slip or a DAC end in TRACK and stays set until a read of STATUS returns it. The clear takes effect on the clock edge that ends the read, and a loss of lock on that same edge is kept, so no event is lost. FAIL_CAUSE returns to 0 when RUN is cleared. The integrator moves by one fraction step every clock, so you must read INTEG_INT before INTEG_FRAC, and COUNT_LOW before COUNT_HIGH, to get one value from the pair.

## Bring-up

firmware/bringup.c is the bring-up routine and firmware/bringup.h gives the map and the bus calls that a platform provides. The routine reads CONTROL, COUNT_WINDOW and TOLERANCE, writes CONTROL with RUN set, and polls STATUS until LOCK or FAIL is set, for at most BRINGUP_POLL_LIMIT polls. On lock it reads BAND, INTEG_INT, INTEG_FRAC and TRIM. On a failure it reads those and COUNT_LOW, COUNT_HIGH and SEARCH_ERROR, and reports the cause. Each report is one line of key=value pairs.

In the model, rtl/loiva_cosim_bringup.sv holds loiva_control and an APB master that makes the routine's transfers through a DPI-C import, and firmware/bringup_cosim.c runs the routine on a stack of its own that hands control back to the simulation at every transfer. A poll takes three clk62 cycles there. The routine prints its lines on ngspice's standard output, each with the master's cycle count since reset. benches/bringup.py builds the library and runs the routine on the model (see doc/notes/bringup-vlnggen-link.md for the build).
