# Sampler: capacitive and switched-current trims

Two one-device-per-bit trims were tried before the present one, and both failed on the major-carry step between codes -1 and 0.

The first put binary-weighted NMOS capacitors on the first-stage drain nodes, gate on the trim line and channel on the drain, with t0..t5 on one side and a 64-unit capacitor on t6 on the other so that two's complement needs no decoding. The channel charge of each capacitor flows into its trim line while the drain rises, and a kit buffer cannot hold the line still. The 64-unit line bounced most, so with sg13g2_buf_1 drivers code -1 sat 7 to 22 mV above code 0 instead of one step below it. With ideal drivers the step was correct. MIM decoupling on the lines reduced the error to about one step but could not remove it, since each line bounces by a different fraction. The capacitive trim also needs about four times the drain capacitance for ±120 mV, and at small negative codes both sides carry 64 units, which slowed the decision by 50 to 60 ps.

The second used binary-weighted PMOS current units from the tail, each switched onto a drain node by an NMOS. The switch capacitance worked against the unit current, the units at 1 to 2 µA matched to about 14 %, which gives more than one step of error at the major carry, and the switch channels still coupled the drain swing into the trim lines.

The present trim is a second PMOS pair sharing the first stage, driven by an R-2R DAC of rhigh resistors. The trim lines only set DC voltages through 240 kohm and more, so buffer impedance does not matter, and the resistor ratio sets the weights.
