# Spur read at the clock output

What failed: the spur row read the 250 MHz sideband of the tank voltage, −34.0 dBc at tt in the loop bench, while the buffer's full-swing output ckp − ckn of the same run gave −37.3 dBc. The tank's sideband holds its amplitude modulation too, about 8 % of envelope at each pulse, and the buffer strips that.

Fix: the spur row reads the 250 MHz sideband of ckp − ckn over the read cycles (loop.spur_dbc). Two figures are printed beside it. loop.tank_spur_dbc is the tank's spectrum sideband, as the row read before. loop.tank_pm_spur_dbc is the tank's phase-only sideband: the carrier phase at each zero crossing of the tank over the read cycles, put on a uniform grid, gives the peak phase deviation β at 250 MHz, and the sideband is J1(β) / J0(β). Amplitude modulation leaves the zero crossings in place, so it does not enter. The row tank_pm_spur holds it at −45 dBc or below.

| Figure at tt | 3.63 MHz from 24 x fref (bfca904) | +0.14 MHz (3f3084c) | +0.53 MHz (ef13b1a) |
|---|---|---|---|
| spur_dbc (ckp − ckn) | −37.3 | −65.9 | −55.6 |
| tank_spur_dbc | −34.0 | −40.2 | −39.1 |
| tank_pm_spur_dbc | −36.8 | −55.2 | −50.8 |
| sawtooth of the detuning alone, 20 log(Δf / fref) | −36.8 | −65.1 | −53.5 |

All three are loop bench runs at tt with the extracted core (the first two as in loop-read-detuning.md, the third the sign-off run of ef13b1a, 16 read cycles). Away from zero detuning the tank's phase-only sideband is the sawtooth of the detuning, within 0.1 dB at 3.63 MHz. Near zero the tank's own phase transient at each pulse remains, −55 dBc. At +0.14 MHz the output lies 11 dB below the tank's phase-only sideband. Since a limiting buffer passes the phase modulation on, the buffer must turn part of the tank's amplitude modulation into phase modulation of the opposite sign, for example through an offset at its input. This was not checked on a deck of the buffer alone, so the margin that it gives at tt is not one to count on at other corners.

## The output at ss

At ss the output's sideband is far above the tank's. The sign-off run at ss (ec635d7, extracted core, pulse generator without the skip) read spur_dbc −12.9 dBc on ckp − ckn, with tank_spur_dbc −39.0 dBc and tank_pm_spur_dbc −52.4 dBc, at +0.56 MHz of detuning. Both outputs still swing from rail to rail (−0.04 to 1.19 V), but the level at which ckp and ckn cross moves from about 0.01 V to 1.13 V within each reference period, and the output's phase at its crossings swings by −0.45 to +0.31 rad over the first 2 ns after each pulse, where the tank's phase moves by less than 0.02 rad. The same pattern repeats in every period, so the buffer, not the loop, makes this sideband. The buffer was not run alone at ss for this note, so the mechanism is not known. The spur row fails at ss on the buffer's output (circuits/loiva_buf.sp), which this change does not touch.
