# Extracted fingers and the band placement

What was seen: Magic's extraction of the drawn core writes every finger of a kit transistor as a device of its own (184 transistors in loiva_osc for 7 in the schematic, 94 in loiva_bank). On that netlist the cover bench gave band 0 at code 255 at 6160.4 MHz at tt, 338 MHz under the schematic's 6498.1 MHz, and band_cover missed at ss by 107.5 MHz (doc/notes/layout-band-cover.md). The whole design's benches could not take that netlist either: it multiplies the tank's device count.

Cause: the kit's model for sg13_lv_nmos (sg13g2_moslv_parm.lib, rfmode=0) sets its fringe term as cfrw = 2e-16/ng, and the model file's other per-device terms are likewise written for one device of ng fingers. A finger written as a device with ng=1 carries the whole term, so 24 such devices carry 24 times what the one ng=24 device that the PCell drew carries. The hand deck of build/run_core_fingers gave 8.1 fF more drain capacitance and 5.9 fF more gate-to-drain capacitance for the 120 um pair device split this way. The split is an artefact of how the netlist is written, not of the drawing.

Fix: layout/merge_fingers.py joins the fingers that share model, length, finger width and terminals (drain and source in either order) into one device with ng fingers and the summed width and junction areas; resistors, MIMs, every wiring capacitor and every net stay as Magic wrote them. make extract runs `signoff extract signoff/core.toml -D extracted=` for Magic's netlist and then the merge into build/layout/CELL.spice, which both configurations name as the cells' `extracted` netlist. signoff's pex check passed on it (it matches the schematic and holds Magic's capacitance). The merged devices keep Magic's pre_layout=0, so the model's estimate of layout overlap is off and the drawn wiring stands in for it.

Cover bench on the merged netlist, fixed MIMs 9.0 um (build/run_mcover_tt, \_ss, \_ff):

| Corner | Lowest band, code 0 | Highest band, code 255 | margin_mhz | overlap_min_mhz |
|---|---|---|---|---|
| tt, 27 C | 5690.9 MHz | 6505.7 MHz | 159.08 | 99.18 |
| ss, 125 C | 5531.5 MHz | 6372.1 MHz | 222.10 | 103.69 |
| ff, −40 C | 5858.2 MHz | 6585.9 MHz | −8.18 | 87.11 |

The extracted core now sits 7.6 MHz above the schematic at the top and 41.7 MHz above it at the bottom at tt (the schematic's devices keep pre_layout=1). The bands cover with 222 MHz to spare at the top at ss and miss by 8 MHz at the bottom at ff, so the placement must come down by about 115 MHz: the fixed MIMs grow to 9.4 um (about 133 fF each, 7.4 um² more), from the 17.5 and 13.3 MHz a um² of doc/notes/layout-band-cover.md.

## Runs at 9.4 um

Cover bench, extracted core with merged fingers, fixed MIMs 9.4 um (build/run_m94cover_tt, \_ss, \_ff): margin 222.69, 85.57 and 82.26 MHz at tt, ss and ff, overlap at least 84.71 MHz. The osc bench of the whole design on the same cells at ff (build/run_xosc_ff) met every band row, with dac_span at +0.16 MHz: band 7's step to band 8 was 44.2 MHz against 37.8 to 40.3 MHz for its neighbours. Every step where bit 0 turns off and a higher bit turns on was 2 to 6 MHz larger than the steps where bit 0 alone turns on (42.5, 43.6 and 44.2 MHz at bands 1, 3 and 7, against 38.3 to 40.3 MHz), so the drawn bank's bit 0 switches about 5 % less capacitance than a unit. Its cause in the drawing was not isolated. Fix: bit 0's MIMs grow from 3.95 to 4.05 um.

| Run (bit 0 at 4.05 um) | Corner | margin_mhz | overlap_min_mhz | dac_span | band_step_max | code_step |
|---|---|---|---|---|---|---|
| build/run_b0cover_tt | tt | 222.42 | 92.90 | | | |
| build/run_b0cover_ss, build/run_b0osc_ss | ss | 85.30 | 96.79 | 1.21 MHz (band 8) | 53.58 MHz (band 0) | 0.871 MHz |
| build/run_b0cover_ff, build/run_b0osc_ff | ff | 84.67 | 82.95 | 1.08 MHz (band 8) | 42.99 MHz | 0.612 MHz |

dac_span is met with about 1 MHz to spare at ss and ff, against 6.3 to 9.9 MHz on the schematics with 9.0 um MIMs. Its low side is the short one (21 to 23 MHz against 42 to 49 MHz high): below code 128 the varactor moves the tank about 70 MHz and above it about 95 MHz, less the drift of about 50 MHz over temperature on each side, and the larger fixed MIMs shrink both. Balancing the two sides needs the vdac's code 128 to sit nearer the middle of the varactor's frequency range; that is not done.
