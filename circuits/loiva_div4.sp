* TSPC divide-by-4
.subckt loiva_div4 in en o vdd vss

* first halver, 250 MHz
* Each flop's output is the inverse of its input at the rising clock edge.
* en sits in the evaluate stack: with en low ya stays precharged, qa stays
* low, and the second halver stops with no switching.
xa1p na1 qa vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; near minimum, 2 GHz at ss
xa2p xa in na1 vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa1p
xa1n xa qa vss vss sg13_lv_nmos l=0.13u w=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; single pull-down
xa3p ya in vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; precharge
xa2n ya xa na2 vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series
xa3n na2 in na3 vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa2n
xa4n na3 en vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable, widest at the foot of the stack
xa4p qa ya vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the second halver clock
xa5n qa in na4 vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa4p
xa6n na4 ya vss vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa4p

* second halver, 125 MHz
xb1p nb1 qb vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa1p
xb2p xb qa nb1 vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xa1p
xb1n xb qb vss vss sg13_lv_nmos l=0.13u w=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; single pull-down
xb3p yb qa vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; precharge
xb2n yb xb nb2 vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two in series
xb3n nb2 qa vss vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xb2n
xb4p qb yb vdd vdd sg13_lv_pmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two gates of load
xb5n qb qa nb4 vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xb4p
xb6n nb4 yb vss vss sg13_lv_nmos l=0.13u w=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xb4p

* output inverter
* qb floats for 4 ns of every cycle, so the wire to the logic hangs on a
* static inverter instead.
xop o qb vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the logic input and its wire
xon o qb vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xop
.ends loiva_div4
