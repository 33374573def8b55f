* Loiva bias check

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/loiva_bias.sp

* supply
vsupply vdd 0 {vdd}

* 20 uA reference with 10 MOhm source resistance
iiref vdd iref 20u
riref vdd iref 10meg

* enable from the logic through a kit buffer, 100 ps edges, rising at 2 us
ven en_in 0 dc {vdd} pwl(0 0 2u 0 2.0001u {vdd})
xben bias_en en_in vdd 0 sg13g2_buf_1

xbias iref bias_en vbn vbp vdd 0 loiva_bias

* NMOS test mirrors, 1 and 2 units, drains held at 0.6 V
xn1 dn1 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 dn2 vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vdn1 vdrain dn1 0
vdn2 vdrain dn2 0

* PMOS test mirrors, 1 and 2 units, drains held at 0.6 V
xp1 dp1 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2 dp2 vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
vdp1 dp1 vdrain 0
vdp2 dp2 vdrain 0
vdrain vdrain 0 0.6

* next-stage loads: oscillator tail (100 units) on vbp, CML tails (20 units) on vbn
xptail dtail vbp vdd vdd sg13_lv_pmos w=600u l=0.5u ng=100 as=115.8p ad=114p ps=650.6u pd=638u
vtail dtail 0 0.6
xntail dntail vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
vntail vdd dntail 0
xw_vbn vbn 0 cparasitic c=20f
xw_vbp vbp 0 cparasitic c=20f

.control
set num_threads=1

* enabled
op
let vbn_on = v(vbn)
let vbp_on = v(vbp)
let vsg_on = v(vdd) - v(vbp)
let in1_ua = i(vdn1) * 1e6
let in2_ua = i(vdn2) * 1e6
let ip1_ua = i(vdp1) * 1e6
let ip2_ua = i(vdp2) * 1e6
let ptail_ua = i(vtail) * 1e6
let ntail_ua = i(vntail) * 1e6
let ibias_ua = -i(vsupply) * 1e6 - ip1_ua - ip2_ua - ptail_ua - ntail_ua - in1_ua - in2_ua
print vbn_on vbp_on vsg_on in1_ua in2_ua ip1_ua ip2_ua ptail_ua ntail_ua

* disabled
alter ven dc=0
op
let vbn_off = v(vbn)
let vbp_off = v(vbp)
let in_off_na = (i(vdn1) + i(vdn2) + i(vntail)) * 1e9
let ip_off_na = (i(vdp1) + i(vdp2) + i(vtail)) * 1e9
print vbn_off vbp_off in_off_na ip_off_na

* enable step: settling of the unit mirror currents to 1 %
tran 2n 6u
meas tran t_rise when v(bias_en)=0.6 rise=1
meas tran ip1_end find i(vdp1) at=6u
meas tran in1_end find i(vdn1) at=6u
let ip1_band = 0.99 * ip1_end
let in1_band = 0.99 * in1_end
meas tran t_p when i(vdp1)=ip1_band rise=last
meas tran t_n when i(vdn1)=in1_band rise=last
let settle_p_ns = (t_p - t_rise) * 1e9
let settle_n_ns = (t_n - t_rise) * 1e9
print settle_p_ns settle_n_ns
.endc

.end
