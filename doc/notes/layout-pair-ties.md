# Substrate ties around the pair

What was seen: after the pair's tank buses were spread apart, DRC of loiva_osc reported contact bars (CntB.a, CntB.a1, CntB.b, CntB.b2) and Metal1 endcaps (M1.c1) at the four corners of the tie ring, and once the strips were pulled apart, pSD.b (pSD notch under 0.31 um) at the same corners.

Cause: the ring around the pair was drawn as two horizontal and two vertical tie strips, each with its own contact array. Where the strips overlapped, two arrays overlapped and KLayout read the merged cuts as bars. With 0.2 um between the strips, their pSD, drawn 0.1 um around each strip, left a 0.2 um notch.

Fix: the vertical strips stop 0.7 um short of the horizontal ones (5.5 um below and 9.3 um above the pair's origin), and Metal1 alone closes the ring at the corners.
