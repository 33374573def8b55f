# div2 CML-to-CMOS stage at ss

Three output stages fell short of a rail-to-rail 3.5 GHz output at ss with the input at 7 GHz. A current-mirror amplifier into two inverters swung its output around 0.5 V while the first inverter switched near 0.6 V, so the inverter chain saw a skewed input and lost its edges above 3.5 GHz. An inverter biased at its own threshold through a feedback resistor and fed from one latch output through a capacitor had too little gain for the 0.3 V latch swing. With 10 fF of wire load added, the first working chain reached only 0.96 V at ss.

The stage now keeps the current-mirror amplifier for gain, couples its output through 54 fF into an inverter biased at its own threshold, and ends in a 3 µm / 6 µm inverter. The coupling makes the duty cycle independent of where the amplifier level and the inverter threshold sit at each corner. The output swings rail to rail at ss up to 7.5 GHz input into a gate load and 10 fF of wire.
