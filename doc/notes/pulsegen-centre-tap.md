# Centre tap of an odd delay line

The pulse ends one inversion after it starts, so its centre falls half a gate delay into the line, where no node switches. A tap one stage further along, or one stage earlier, puts the sampler clock 11 to 13 ps away from the pulse centre, which is most of the sampler's trim range.

The centre tap is a copy of the start inverter with half its pull-down, driven from the same node, so its falling edge lags the start edge by half the pulse width. Its load is the replica driver and the first quadrature stage, close to the start inverter's load. Both edges come from the same inverter type and input, so the lag follows the gate delay. The sampler clock stays within 0.7 ps of the pulse centre at tt, ss and ff, while the pulse width moves from 34 to 60 ps.
