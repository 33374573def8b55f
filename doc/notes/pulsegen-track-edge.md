# Front-end gate edge from a replica driver

The front ends hold when their falling gate crosses the switch threshold, and the sampler needs that edge at 150 mV/ps or faster. A replica of the injector driver (series PMOS pair) loaded like the injector gate copies the pulse's rising edge, 15 to 20 ps long, and one inverter after it gave only 68 mV/ps at typical. Three tapered inverters sharpened the edge to 101 mV/ps but added 50 ps, since a kit inverter takes 15 to 25 ps.

The replica's own drain capacitance limited its edge: a larger stack or a larger last stage loads itself as fast as it drives. The replica is now a single 140 µm PMOS from the centre tap, which has half the drain capacitance of the series pair for the same drive, with no dummy load. A last stage with a 48 µm NMOS and a 3 µm PMOS, so that the pull-up barely fights the fall, gives 147 mV/ps at typical (pulsegen_timing.sp). The weaker centre tap that puts the edge near the pulse centre also slows it, so the limit of 150 mV/ps is not met yet.

| Attempt | trkc fall after pulse centre | Edge |
|---|---|---|
| series replica, 12/8 µm last stage | +14 ps | 68 mV/ps |
| three tapered stages | +54 ps | 101 mV/ps |
| series replica at full size, 60/4 µm | +4 ps | 122 mV/ps |
| single 120 µm PMOS, 40/3 µm | −9 ps | 157 mV/ps |
| single 140 µm PMOS, weaker tap, 48/3 µm | +4 ps | 147 mV/ps |
