* Loiva capacitor bank

.subckt loiva_bank outp outn b0 b1 b2 b3 vdd vss

* fixed capacitance
* Two plates of opposite orientation keep the bottom-plate parasitic symmetric.
xcfixa outp outn cap_cmim w=9.0u l=9.0u $ band placement, 121 fF
xcfixb outn outp cap_cmim w=9.0u l=9.0u $ band placement, 121 fF

* bit 0
xc0p outp bit0p cap_cmim w=4.9u l=4.9u $ 36 fF, about 70 MHz a step at 6 GHz
xc0n outn bit0n cap_cmim w=4.9u l=4.9u $ 36 fF, about 70 MHz a step at 6 GHz
xs0 bit0p b0 bit0n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 41 Ohm, bit Q near 35
xi0 bias0 b0 vdd vss sg13g2_inv_1
xr0p bit0p bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance
xr0n bit0n bias0 vss rhigh w=0.5u l=8u $ 26 kOhm, far above the tank resistance

* bit 1
xc1p outp bit1p cap_cmim w=6.93u l=6.93u $ 2 units
xc1n outn bit1n cap_cmim w=6.93u l=6.93u $ 2 units
xs1 bit1p b1 bit1n vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 2 units
xi1 bias1 b1 vdd vss sg13g2_inv_1
xr1p bit1p bias1 vss rhigh w=0.5u l=8u $ 26 kOhm
xr1n bit1n bias1 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 2
xc2p outp bit2p cap_cmim w=9.8u l=9.8u $ 4 units
xc2n outn bit2n cap_cmim w=9.8u l=9.8u $ 4 units
xs2 bit2p b2 bit2n vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 4 units
xi2 bias2 b2 vdd vss sg13g2_inv_1
xr2p bit2p bias2 vss rhigh w=0.5u l=8u $ 26 kOhm
xr2n bit2n bias2 vss rhigh w=0.5u l=8u $ 26 kOhm

* bit 3
xc3p outp bit3p cap_cmim w=13.86u l=13.86u $ 8 units
xc3n outn bit3n cap_cmim w=13.86u l=13.86u $ 8 units
xs3 bit3p b3 bit3n vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ 8 units
xi3 bias3 b3 vdd vss sg13g2_inv_1
xr3p bit3p bias3 vss rhigh w=0.5u l=8u $ 26 kOhm
xr3n bit3n bias3 vss rhigh w=0.5u l=8u $ 26 kOhm

.ends loiva_bank
