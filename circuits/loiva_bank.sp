* Loiva capacitor bank

.subckt loiva_bank outp outn b0 b1 b2 b3 vdd vss

* Each switch gate sits behind its own RC. Driven straight from the logic's buffer, the gate rode the tank's
* common mode at 74 mV pp and slowed the tank by up to 27 MHz; the MIM holds it at 8 mV pp whatever drives
* the bit line. The slowest bit settles to 0.1 % in 1.0 us (-40 C), a small part of a band-search window.

* fixed capacitance
* Two plates of opposite orientation keep the bottom-plate parasitic symmetric.
xcfixa outp outn cap_cmim w=9.4u l=9.4u $ band placement, 133 fF, centred on the extracted core
xcfixb outn outp cap_cmim w=9.4u l=9.4u $ band placement, 133 fF, centred on the extracted core

* bit 0
xc0p outp bit0p cap_cmim w=4.05u l=4.05u $ 25 fF, about 40 MHz a step at 6 GHz, under half the DAC span with the drift; a twentieth over the unit, since the drawn bank's bit 0 stepped about 5 % small
xc0n outn bit0n cap_cmim w=4.05u l=4.05u $ 25 fF, about 40 MHz a step at 6 GHz, under half the DAC span with the drift; a twentieth over the unit, since the drawn bank's bit 0 stepped about 5 % small
xs0 bit0p gate0 bit0n vss sg13_lv_nmos w=10.4u l=0.13u ng=4 as=2.756p ad=1.976p ps=17.72u pd=11.92u $ 63 Ohm, bit Q near 35
xg0r b0 gate0 vss rhigh w=0.5u l=34u $ 100 kOhm, keeps the bit line's driver off the gate
xg0c gate0 vss cap_cmim w=9.1u l=9.1u $ 124 fF, 7.5 x the on gate: 8 mV pp of tank ripple, tau 14 ns
xi0 bias0 b0 vdd vss sg13g2_inv_1
xr0p bit0p bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance
xr0n bit0n bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance

* bit 1
xc1p outp bit1p cap_cmim w=5.59u l=5.59u $ 2 units
xc1n outn bit1n cap_cmim w=5.59u l=5.59u $ 2 units
xs1 bit1p gate1 bit1n vss sg13_lv_nmos w=20.8u l=0.13u ng=8 as=4.732p ad=3.952p ps=29.64u pd=23.84u $ 2 units
xg1r b1 gate1 vss rhigh w=0.5u l=34u $ 100 kOhm
xg1c gate1 vss cap_cmim w=12.9u l=12.9u $ 250 fF, 7.5 x the on gate, tau 28 ns
xi1 bias1 b1 vdd vss sg13g2_inv_1
xr1p bit1p bias1 vss rhigh w=0.5u l=8u $ 26 kOhm
xr1n bit1n bias1 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 2
xc2p outp bit2p cap_cmim w=7.9u l=7.9u $ 4 units
xc2n outn bit2n cap_cmim w=7.9u l=7.9u $ 4 units
xs2 bit2p gate2 bit2n vss sg13_lv_nmos w=41.6u l=0.13u ng=16 as=8.684p ad=7.904p ps=53.48u pd=47.68u $ 4 units
xg2r b2 gate2 vss rhigh w=0.5u l=34u $ 100 kOhm
xg2c gate2 vss cap_cmim w=18.3u l=18.3u $ 502 fF, 7.5 x the on gate, tau 57 ns
xi2 bias2 b2 vdd vss sg13g2_inv_1
xr2p bit2p bias2 vss rhigh w=0.5u l=8u $ 26 kOhm
xr2n bit2n bias2 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 3
xc3p outp bit3p cap_cmim w=11.17u l=11.17u $ 8 units
xc3n outn bit3n cap_cmim w=11.17u l=11.17u $ 8 units
xs3 bit3p gate3 bit3n vss sg13_lv_nmos w=83.2u l=0.13u ng=32 as=16.59p ad=15.81p ps=101.2u pd=95.36u $ 8 units
xg3r b3 gate3 vss rhigh w=0.5u l=34u $ 100 kOhm
xg3c gate3 vss cap_cmim w=25.8u l=25.8u $ 1.0 pF, 7.5 x the on gate, tau 0.11 us
xi3 bias3 b3 vdd vss sg13g2_inv_1
xr3p bit3p bias3 vss rhigh w=0.5u l=8u $ 26 kOhm
xr3n bit3n bias3 vss rhigh w=0.5u l=8u $ 26 kOhm

.ends loiva_bank
