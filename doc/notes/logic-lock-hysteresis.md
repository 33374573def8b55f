# Lock flag dropped in a centred loop

What was seen: in the logic bench on the model, after a loss of lock and a new search, the loop tracked at the centre (|Δω/ωL| below 0.01) but the lock output did not stay asserted for the 16 µs read at the end of the run. Of the 64-sample windows in TRACK, 17 to 24 % had |ones − zeros| of e above 16, up to 42.

Cause: the integrator sat at a fraction near one half, where the first-order sigma-delta alternates two codes at 31 MHz and the 1 MHz vdac pole removes that ripple. Nothing then breaks up the bang-bang limit cycle, whose runs of e are about twice the loop delay (10 to 20 samples with the pole), and a window that holds most of one run is unbalanced. The first version of the detector cleared its count of good windows on every unbalanced window, even after lock, so lock asserted at 587 µs and dropped again within a few windows. At other fractions the code pattern has slower ripple that the pole passes, e alternates quickly, and every window was balanced.

Fix: lock still needs 16 consecutive windows with no quad flip and e balanced within 16, but once asserted it drops only on a quad flip (a slip) or when the sequencer leaves TRACK. tests/rtl/tb_loiva_lock_detect.sv checks that unbalanced windows after lock keep it, and the bench's loss_of_lock_relock case holds lock over the last 16 µs.
