# Band-search divider stalled the model run

What was seen: a cold start of the model ran at about 14,000 time points a second until band search began,
then took time steps of 0.3 ps and never finished.

Cause: the divider is an XSPICE d_osc whose control is the oscillator's frequency from the Verilog-A phase
model. d_osc schedules its next edge from the control and then tests the edge time for exact equality.
A control that moves in its last bits between Newton iterations moves the edge, the test fails, and the
edge is scheduled again a hair later, over and over.

Fix: the control is rounded to a 100 Hz grid by a behavioural source (loiva/model.py), so it is identical
between iterations. 100 Hz of the oscillator is about 2 ppb of a divider count.
