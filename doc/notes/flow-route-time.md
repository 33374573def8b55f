# Stock flow: detailed routing over its CPU target

What failed: the first whole run of flow/run_flow.sh on loiva_logic (about 3,300 cells before the tree, 4,200 after) took 11.5 CPU minutes on 2 threads, 9 of them in the detailed router (542 CPU s) and 75 s in global routing, against a few CPU minutes for the whole flow.

Cause: pin access and the first routing pass. Each pin access took 60 CPU s (once in global routing, once in detailed routing), and the first pass left 1,114 violations, 474 of the 477 that survived the next pass on Metal2, shorts and spacing between the Via1 landings of neighbouring cells' pins. Each repair pass then took about 140 CPU s. The track pitches on the cells' grid (0.48 um in x, 0.42 um in y) and the global router's layer adjustment of 0.3 were already set; a core utilisation of 55 % in place of 40 % changed nothing (1,138 violations at the first pass, 11.2 CPU minutes in all).

Fix: one site of padding either side of each cell in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1). Pin access fell to 13 CPU s, the first pass to 110 CPU s, the repair passes to 221 and 127 violations (96 and 86 CPU s), the detailed router to 335 CPU s and the whole flow to 446 CPU s (flow/run_flow.sh on loiva_logic with the settings of 9411956, summed over the flow's step logs). The first pass still leaves about 1,070 violations, mostly on Metal2, and the router is still three quarters of the flow's CPU.

On loiva_control (5,052 cells, settings and RTL as in doc/flow.md) the flow took 733 CPU s on 2 threads (431 s of wall time), the detailed router 577 s of it, its first pass leaving 1,599 violations; on one thread (NUM_CORES=1, build/flow_1core) 654 CPU s and 652 s of wall time, with the same figures from the flow bench. Two sites of padding at 35 % utilisation (build/flow_pad2, not kept) took 647 CPU s on 2 threads for 14 % more core area.

Second fix: a global-route layer adjustment of 0.8 on Metal2 (0.3 on the others), so the global routes leave Metal2 to the pin landings. On the RTL of 55d386f (640 registers, since reverted), three runs of the same settings otherwise: 0.3 on Metal2, 727 CPU s (first pass 1,611 violations); 0.6, 487 CPU s (1,031); 0.8, 402 CPU s (884), all clean with positive slack. On loiva_control as it stands (doc/flow.md, script and configuration of 0c5f8d4) the flow now takes 372 CPU s on 2 threads and 227 s of wall time, the detailed router 209 CPU s of it, its passes leaving 899, 78, 49 and 0 violations. That is about 6 CPU minutes, still over a few.
