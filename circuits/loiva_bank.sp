* Loiva capacitor bank

.subckt loiva_bank outp outn b0 b1 b2 b3 vdd vss

* fixed capacitance
* Two plates of opposite orientation keep the bottom-plate parasitic symmetric.
xcfixa outp outn cap_cmim w=9.0u l=9.0u $ band placement, 121 fF
xcfixb outn outp cap_cmim w=9.0u l=9.0u $ band placement, 121 fF

* bit 0
xc0p outp bit0p cap_cmim w=3.95u l=3.95u $ 23 fF, about 45 MHz a step at 6 GHz, under half the DAC span with the drift
xc0n outn bit0n cap_cmim w=3.95u l=3.95u $ 23 fF, about 45 MHz a step at 6 GHz, under half the DAC span with the drift
xs0 bit0p b0 bit0n vss sg13_lv_nmos w=10.4u l=0.13u ng=4 as=2.756p ad=1.976p ps=17.72u pd=11.92u $ 63 Ohm, bit Q near 35
xi0 bias0 b0 vdd vss sg13g2_inv_1
xr0p bit0p bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance
xr0n bit0n bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance

* bit 1
xc1p outp bit1p cap_cmim w=5.59u l=5.59u $ 2 units
xc1n outn bit1n cap_cmim w=5.59u l=5.59u $ 2 units
xs1 bit1p b1 bit1n vss sg13_lv_nmos w=20.8u l=0.13u ng=8 as=4.732p ad=3.952p ps=29.64u pd=23.84u $ 2 units
xi1 bias1 b1 vdd vss sg13g2_inv_1
xr1p bit1p bias1 vss rhigh w=0.5u l=8u $ 26 kOhm
xr1n bit1n bias1 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 2
xc2p outp bit2p cap_cmim w=7.9u l=7.9u $ 4 units
xc2n outn bit2n cap_cmim w=7.9u l=7.9u $ 4 units
xs2 bit2p b2 bit2n vss sg13_lv_nmos w=41.6u l=0.13u ng=16 as=8.684p ad=7.904p ps=53.48u pd=47.68u $ 4 units
xi2 bias2 b2 vdd vss sg13g2_inv_1
xr2p bit2p bias2 vss rhigh w=0.5u l=8u $ 26 kOhm
xr2n bit2n bias2 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 3
xc3p outp bit3p cap_cmim w=11.17u l=11.17u $ 8 units
xc3n outn bit3n cap_cmim w=11.17u l=11.17u $ 8 units
xs3 bit3p b3 bit3n vss sg13_lv_nmos w=83.2u l=0.13u ng=32 as=16.59p ad=15.81p ps=101.2u pd=95.36u $ 8 units
xi3 bias3 b3 vdd vss sg13g2_inv_1
xr3p bit3p bias3 vss rhigh w=0.5u l=8u $ 26 kOhm
xr3n bit3n bias3 vss rhigh w=0.5u l=8u $ 26 kOhm

.ends loiva_bank
