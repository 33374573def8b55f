# Gate MIM of bit 2 off vss

What was seen: LVS of loiva_bank reported 25 nets in the layout against 24 in the schematic, with a net of its own holding one cap_cmim bottom plate, and vss one bottom plate short.

Cause: the substrate tie strip and the Metal1 that joins it to the inverters' vss rails ran from the first inverter's origin to the last inverter's right edge. The gate MIMs sit beside their inverters, and the bottom plate of the rightmost column (bit 2, 18.3 um) reached down onto Metal1 past the end of the strip, so its via stack landed on nothing.

Fix: the tie strip, the rails and the NWell of the inverter row span the whole width of the columns. LVS of loiva_bank then matched.
