* TSPC divide-by-12
.subckt loiva_div12 in en o vdd vss

* first halver, 3 GHz
* Each flop's output is the inverse of its input at the rising clock edge.
* en sits in the evaluate stack: with en low ya stays precharged, qa stays
* low, and every later stage stops with no switching.
xa1p na1 qa vdd vdd sg13_lv_pmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two in series, 4.5 GHz at ss
xa2p xa in na1 vdd sg13_lv_pmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xa1p
xa1n xa qa vss vss sg13_lv_nmos l=0.13u w=0.7u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; single, half the series pull-up
xa3p ya in vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge has the whole low phase
xa2n ya xa na2 vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series must evaluate in the high phase
xa3n na2 in na3 vss sg13_lv_nmos l=0.13u w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xa2n
xa4n na3 en vss vss sg13_lv_nmos l=0.13u w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; enable, widest at the foot of the stack
xa4p qa ya vdd vdd sg13_lv_pmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the second halver clock
xa5n qa in na4 vss sg13_lv_nmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xa4p
xa6n na4 ya vss vss sg13_lv_nmos l=0.13u w=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xa4p

* second halver, 1.5 GHz
xb1p nb1 qb vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half speed, smaller devices
xb2p xb qa nb1 vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb1p
xb1n xb qb vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the series pull-up
xb3p yb qa vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xb2n yb xb nb2 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
xb3n nb2 qa vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb2n
xb4p qb yb vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the divide-by-3 clock
xb5n qb qa nb4 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb4p
xb6n nb4 yb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb4p

* divide-by-3, 750 MHz
* qc takes nor(qc, qd) and qd takes qc, so the states run 00, 10, 01 and 11
* falls into 01 after one clock: there is no state it can lock in.
xc1p nc1 qc vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor, three in series at low speed
xc2p nc2 qd nc1 vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xc1p
xc3p xc qb nc2 vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xc1p
xc1n xc qc vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nor pull-down, single
xc2n xc qd vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xc1n
xc4p yc qb vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xc3n yc xc nc3 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
xc4n nc3 qb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xc3n
xc5p qc yc vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four gates of load
xc5n qc qb nc4 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xc5p
xc6n nc4 yc vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xc5p

* output inverter, also the input of the second flop
xi1p o qc vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives div4 and 10 fF of wire at 250 MHz
xi1n o qc vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xi1p
xd1p nd1 o vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb1p
xd2p xd qb nd1 vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xb1p
xd1n xd o vss vss sg13_lv_nmos l=0.13u w=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the series pull-up
xd3p yd qb vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge
xd2n yd xd nd2 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
xd3n nd2 qb vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xd2n
xd4p qd yd vdd vdd sg13_lv_pmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three gates of load
xd5n qd qb nd4 vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xd4p
xd6n nd4 yd vss vss sg13_lv_nmos l=0.13u w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xd4p
.ends loiva_div12
