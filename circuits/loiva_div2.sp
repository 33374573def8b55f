* CML divide-by-2
.subckt loiva_div2 inp inn vbn o vdd vss

* input coupling
xcp inp gp cap_cmim w=4.5u l=4.5u ; 30 fF, 83 % of the swing reaches the buffer gates
xcn inn gn cap_cmim w=4.5u l=4.5u ; 30 fF, as xcp

* input bias
xrt vdd vcm vss rhigh w=0.5u l=4u ; with xrb sets vcm near 0.83 vdd
xrb vcm vss vss rhigh w=0.5u l=20u ; 59 kohm, divider draws 17 uA
xrp gp vcm vss rhigh w=0.5u l=20u ; 59 kohm, high-pass corner near 75 MHz
xrn gn vcm vss rhigh w=0.5u l=20u ; as xrp

* input buffer
* The buffer keeps the latch clock pairs off the tank, which then sees about
* 5 fF a side whether the latches toggle or not.
xtc tc vbn vss vss sg13_lv_nmos l=0.5u w=30u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 15 units, 300 uA
xbp ckn gp tc vss sg13_lv_nmos l=0.13u w=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; small gate, few fF on the tank
xbn ckp gn tc vss sg13_lv_nmos l=0.13u w=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xbp
xrcp vdd ckp vss rppd w=1u l=6u ; 1.6 kohm, clock common mode near 0.95 V leaves the latch tails 0.17 V
xrcn vdd ckn vss rppd w=1u l=6u ; as xrcp

* master latch
* The hold pairs are twice the track pairs, so that the two latches free-run
* at 2.7 to 3.3 GHz at every corner, half the tank's range, where the
* smallest clock divides. Narrower hold pairs lose their gain at 125 C.
xta ta vbn vss vss sg13_lv_nmos l=0.5u w=30u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 15 units, 300 uA
xca1 sa ckp ta vss sg13_lv_nmos l=0.13u w=3.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; steers the full tail with 0.3 V of clock
xca2 ha ckn ta vss sg13_lv_nmos l=0.13u w=3.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; as xca1
xda1 an qn sa vss sg13_lv_nmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; track pair
xda2 ap qp sa vss sg13_lv_nmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; track pair
xha1 an ap ha vss sg13_lv_nmos l=0.13u w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; hold pair
xha2 ap an ha vss sg13_lv_nmos l=0.13u w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as xha1
xrap vdd ap vss rppd w=1u l=7u ; 1.9 kohm, 0.55 V full swing at 300 uA
* xran is 1 % longer than xrap so that a start from the exactly balanced
* operating point breaks at once; ngspice has no noise to do it.
xran vdd an vss rppd w=1u l=7.07u

* slave latch
xtb tb vbn vss vss sg13_lv_nmos l=0.5u w=30u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 15 units, 300 uA
xcb1 sb ckn tb vss sg13_lv_nmos l=0.13u w=3.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; as xca1
xcb2 hb ckp tb vss sg13_lv_nmos l=0.13u w=3.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; as xca1
xdb1 qn ap sb vss sg13_lv_nmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; track pair
xdb2 qp an sb vss sg13_lv_nmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; track pair
xhb1 qn qp hb vss sg13_lv_nmos l=0.13u w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as xha1
xhb2 qp qn hb vss sg13_lv_nmos l=0.13u w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as xha1
xrqp vdd qp vss rppd w=1u l=7u ; as xrap
xrqn vdd qn vss rppd w=1u l=7u ; as xrap

* CML to CMOS
xto to vbn vss vss sg13_lv_nmos l=0.5u w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 8 units, 160 uA
xo1 m1 qp to vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load on the latch
xo2 x qn to vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xo1
xpo1 m1 m1 vdd vdd sg13_lv_pmos l=0.13u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; mirror load, 80 uA a side
xpo2 x m1 vdd vdd sg13_lv_pmos l=0.13u w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as xpo1
* x is AC coupled, and xrx biases the first inverter at its own threshold, so
* the duty cycle holds where the mirror output level and the inverter threshold
* drift apart over the corners.
xcx x y cap_cmim w=6u l=6u ; 54 fF against about 8 fF of gate
xrx ob y vss rhigh w=0.5u l=40u ; 120 kohm self bias
xi1n ob y vss vss sg13_lv_nmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; first inverter
xi1p ob y vdd vdd sg13_lv_pmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; first inverter
xi2n o ob vss vss sg13_lv_nmos l=0.13u w=3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; drives div12 and 10 fF of wire
xi2p o ob vdd vdd sg13_lv_pmos l=0.13u w=6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as xi2n
.ends loiva_div2
