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
