# Bring-up trim read against a moving trim

What was seen: the `bringup` bench on the model (signoff sim, no corner) reached lock in the lock case (30,066 polls, band 2, code 137.03 against the model's 136.99) but missed on the trim: the routine read TRIM = 4 while the deck showed 5 at the report's cycle. The case for a reference 4 % high passed.

Cause: the threshold loop moves the trim in TRACK. It rests on the two codes either side of the normal frames' held voltage and changes code about every 16 normal decisions, so the value that the routine reads a few transfers before its report and the deck's trim at the next 100 ns sample after the report can differ by one code. The bench compares the two at one instant, as it could while the trim stood still in TRACK. The model does not skip a pulse on gate yet, but that is not the cause here: on a copy of the tree whose model does, the same case passed with TRIM = 5 read and on the deck, so the miss depends on where a change of trim code falls against the read.

Status: not fixed in the logic, since the moving trim is the detector's design. The bench's trim check needs the deck's trim at the cycle of the TRIM read, or the two codes it took around it, as the code check already reads the deck's code as a mean over a span.
