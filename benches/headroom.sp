* headroom: VDS - VDSAT of the stage devices, and the stage currents
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias pwl(0 0 5n 0 25n 100u)
rs p1 0 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain, on with the supply
vgs gs 0 0
ven en 0 pwl(0 0 5n 0 25n {vdd})
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1

* device probes: the schematic only, as an extracted netlist renumbers its devices
save @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vds] @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xcs.xm2_1.nsg13_lv_nmos[vds] @n.xdut.xcore.xcs.xm2_1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xsf.xm3_1.nsg13_lv_nmos[vds] @n.xdut.xcore.xsf.xm3_1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmr.nsg13_lv_nmos[ids]
+ l.xdut.xld1.l1#branch l.xdut.xld2.l1#branch v(xdut.xcore.vddf) v(xdut.d1t)

* operating point from a transient after the supply edge
tran 0.5n 450n
meas tran m1_vds find @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vds] at=449n
meas tran m1_vdsat find @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vdss] at=449n
meas tran m2_vds find @n.xdut.xcore.xcs.xm2_1.nsg13_lv_nmos[vds] at=449n
meas tran m2_vdsat find @n.xdut.xcore.xcs.xm2_1.nsg13_lv_nmos[vdss] at=449n
meas tran m3_vds find @n.xdut.xcore.xsf.xm3_1.nsg13_lv_nmos[vds] at=449n
meas tran m3_vdsat find @n.xdut.xcore.xsf.xm3_1.nsg13_lv_nmos[vdss] at=449n
meas tran m4_vds find @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vds] at=449n
meas tran m4_vdsat find @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vdss] at=449n
meas tran feed_vds find @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] at=449n
meas tran feed_vdsat find @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss] at=449n
meas tran i_m1 find l.xdut.xld1.l1#branch at=449n
meas tran i_m2 find l.xdut.xld2.l1#branch at=449n
meas tran i_m3 find @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[ids] at=449n
meas tran i_rep find @n.xdut.xcore.xbias.xmr.nsg13_lv_nmos[ids] at=449n

* R_D1's drop: D1T is a port of lna_core, so it is named at the level of lna
meas tran v_vddf find v(xdut.xcore.vddf) at=449n
meas tran v_d1t find v(xdut.d1t) at=449n

let m1_margin_mv = (m1_vds - m1_vdsat) * 1e3
let m2_margin_mv = (m2_vds - m2_vdsat) * 1e3
let m3_margin_mv = (m3_vds - m3_vdsat) * 1e3
let m4_margin_mv = (m4_vds - m4_vdsat) * 1e3
let feed_margin_mv = (abs(feed_vds) - abs(feed_vdsat)) * 1e3
let i_m1_ma = i_m1 * 1e3
let i_m2_ma = i_m2 * 1e3
let i_m3_ma = i_m3 * 1e3
let m1_replica_ratio = i_m1 / (20 * i_rep)
let rd1_drop_mv = (v_vddf - v_d1t) * 1e3
print m1_margin_mv
print m2_margin_mv
print m3_margin_mv
print m4_margin_mv
print feed_margin_mv
print i_m1_ma
print i_m2_ma
print i_m3_ma
print m1_replica_ratio
print rd1_drop_mv
.endc
.end
