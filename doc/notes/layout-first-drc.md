# First DRC of the drawn core

What was seen: the first `signoff run signoff/core.toml --only drc,lvs` of loiva_osc gave two M1.d errors (Metal1 area under 0.09 um²), and the first run of loiva_bank gave three V1.a errors and 40 off-grid shapes on Metal2 and Via1, all at the inputs of the four sg13g2_inv_1.

Cause: the gate bar that layout/loiva_core.py draws over a single-finger device (xm5 and xm6, l = 0.13 um) spans the gate and 0.1 um either side, 0.33 um of Metal1 by 0.26 um, which is 0.086 um². At the inverters, the Via1 on the A pin was centred at the pin's centre, 0.4675 um from the cell's origin, which is off the 5 nm grid, so the cut was drawn at 0.185 or 0.195 um.

Fix: a gate bar is at least 0.6 um long, and the via on the A pin is centred at 0.47 um. DRC of both cells then found no error.
