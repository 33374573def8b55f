# Band-search divider at the slow corner in the lowest band

What was seen: in the osc bench at ss (1.14 V, 125 C, wcs passives), band 15 with the DAC at code 0 (5.16 GHz), div62 gave half periods of 71.8 oscillator cycles after the TSPC enable, where 48 are expected, so the divider row reads one error there. In the same runs band 0 at code 255 (6.24 GHz) counted 96 cycles a period, and so did both frequency ends at tt and ff.

Cause: div2 divides by 3 instead of 2 there. Its output (div3g) has a period of 3.00 oscillator cycles, with a short burst of 0.7 and 2.3 cycles where it settles into that mode, and div12 and div4 then count it correctly (36 and 144 cycles). The tank swing in that band and corner is only 177 mV differential peak, about 90 mV a side, since the oscillator's loop gain there is small (doc/notes/tank-startup.md). div2 was sized and checked with 0.2 V a side, and its input coupling passes about 83 % of the swing, so its input buffer sees about 75 mV a side, and its latches then miss one clock edge in three.

Status: open, and the divider row stands pending at ss. No fix has been simulated yet. A more sensitive div2 input buffer (more gain at the latch clock pairs) or a larger oscillator tail current (2.5 mA instead of 2.0 mA raises the swing by about a quarter in the current-limited regime) would remove it. Either changes the tank's load or common mode, so every corner of the osc bench has to be run again afterwards.
