# Winding current at the start of the whole deck

What failed: started from the tank deck's node voltages through a forced operating point, the whole deck began with its tank almost at rest (0.07 V of swing) although the voltages were those of a full swing. In an earlier form, with every coil and MIM node forced, the first time step drew 25 kA from the supply.

Cause: in the DC operating point a winding is a short. Forcing both of its ends drives amperes through it, and forcing only its inner end leaves its current at the DC value that the free tank node sets, which is nearly zero. The MIM's series node sits 55 mOhm from its top plate and behaves the same way.

Fix: the tank end of each winding is forced to the inner end's voltage and the inner end is left free, as the osc bench restarts its tank (tank-restart-state.md). The forced operating point then drives the tank deck's winding current through the series resistor. Every MIM series node follows its plate. Because the tank node takes the inner node's voltage, the state is taken at the instant of the tank deck's last cycle when the larger winding voltage is smallest, about 50 mV at tt.
