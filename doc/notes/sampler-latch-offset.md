# Sampler: latch devices set most of the offset

After the latch devices were widened for speed (sampler-decision-speed.md), twenty fixed mismatch seeds gave an untrimmed offset of up to 36.8 mV at the tank, against 30 mV. A 10 mV threshold shift applied to one device at a time, with the offset searched each time, moved the offset at the tank by 12 mV for an input device, 13.7 mV for a cross-coupled PMOS, 6.0 mV for a latch NMOS and 3.5 mV for a trim device. Weighted by each device's own threshold spread, the two latch pairs gave about 8 and 6.5 mV rms against 4.8 mV from the input pair.

Longer latch devices made it worse, since they turned on later and lost the input's lead (a latch NMOS of 3 µm by 0.35 µm moved the offset 22 mV for 10 mV and did not decide at ss). A MIM capacitor on each input drain keeps the input pair integrating longer before the cross-coupled pairs turn on. With 6 fF the cross-coupled PMOS moved the offset 10.5 mV for 10 mV and the latch NMOS 3.3 mV, and the twenty seeds gave 28.1 mV at most. With 9 fF (now fitted) they move it 8.5 and 2.7 mV, and the twenty seeds give 25.7 mV at most (9.1 mV rms of the signed offset), while the decision at ss takes 838 ps instead of 746 ps.
