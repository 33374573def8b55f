# CI time after the drift benches

What failed: once the model bench read each held curve from a locked tank deck and the locked bench ran the whole top level, `make test` on commit 859c9a8 did not finish within CI's 120 minutes. A clean-clone run of 9329bd2 on 8 cores was still in the planted faults 105 minutes in, when the machine restarted: the whole design's benches took 72 minutes, and the varactor fault reran the model bench at every corner after them.

Cause: the time went on runs waiting for each other, not on the runs themselves.

| Where | What waited |
|---|---|
| model bench | each temperature's per-pulse cases ran one after another on one thread, each a walk and then a 32-pulse locked tank deck, and the corner's locked tank deck ran before any of them: 20 of its 32 minutes at tt |
| locked bench | the three whole-top runs started only after every map case and locked tank deck of its fit; it was the last bench to start, 26 minutes in, and ran alone for its last 24 |
| lock bench | its three temperatures ran one after another, 29 to 42 minutes at tt, holding a slot that the benches queued behind it needed |
| faults | signoff runs the varactor fault with two slots, so the model bench's ff run waits for tt |
| build | pytest and the drawn core's configuration waited for the logic's routed layout, about 4 minutes |

Fix:

- benches/model.py: each temperature's bands run over the curve codes first, in order on its own sweep, so the sweeps' states are those of before; then every per-pulse case runs at once, a thread each, its locked tank deck right after its walk, and the corner's locked tank deck runs beside them. The decks of a locked run are written before it is handed to a thread. Up to 10 model runs at once. Standard output writes whole lines, so lines printed on several threads never mix.
- benches/locked.py: each whole-top run starts as soon as its temperature's map is fitted, beside the locked tank decks.
- benches/lock.py: the corner and both temperature ends run at once, a thread each.
- Makefile: the logic's routed layout builds while pytest and the drawn core's configuration run.

Each ngspice run is still one thread, and the same decks run: at tt the model bench's 166 figures equal those of the run of 9329bd2. The whole-top probe now starts at phase 0 rather than at the map's lock point, since the map is not known when it runs, so the free-running frequencies it reads moved by up to 0.1 MHz and the held voltage at 125 °C by 0.18 mV.

Result: the clean-clone run of f36b4ca (model and locked benches only) took 106 minutes on 8 cores, and that of ada1a48, with every change, 100 minutes: 4 of builds and tests, 65 of benches and 31 of faults (doc/cpu_time.md). Every figure of the two runs is the same. The CPU seconds are not smaller: the benches and faults together take about 9 CPU hours, and a 2-core machine would need far more than CI's 120 minutes.
