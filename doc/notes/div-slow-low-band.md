# Band-search divider at the slow corner in the lowest band

What was seen: in the osc bench at ss (1.14 V, 125 C, wcs passives), band 15 with the DAC at code 0 (5.16 GHz), div62 gave half periods of 57.5 and 71.5 oscillator cycles after the TSPC enable, where 48 are expected. At the same corner band 0 at code 255 and every case at typical were checked in earlier runs with 96 cycles a period.

Cause, as far as it was run: the tank swing there is only 177 mV differential peak, about 90 mV a side, because the oscillator's loop gain in the lowest band at the slow corner is small (doc/notes/tank-startup.md). div2 was sized and checked with 0.2 V a side, and its input coupling passes about 83 % of the tank swing, so its buffer sees about 75 mV a side. Which stage drops the counts was not yet read; the bench now saves div3g and div250 in its divider runs for that.

Status: open. The divider row stays pending at ss. A larger tail current in the oscillator (2.5 mA instead of 2.0 mA raises the swing by about a quarter in the current-limited regime) or a more sensitive div2 input buffer would remove it, and either moves the tank's common mode and load, so every corner of the osc bench has to be run again afterwards.
