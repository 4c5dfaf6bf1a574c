* function: the whole amplifier doing its job from power-up. The supply rises 0 to vdd in 20 ns
* from 5 ns (a real edge) with the 100 uA bias source; after the bias has settled, a 6 GHz tone of
* -30 dBm available power from a 50 ohm source (60 fF pad) starts at 450 ns; RFOUT drives 50 ohm
* (60 fF pad). Figures: the transducer gain of the tone (benches/rfmeas.py function, over the
* 12 periods from 452 ns); and, just before the tone, the headroom VDS - VDSAT of M1 (one of
* its units), M4 and the replica's PMOS feed, and I(M1) / (20 I(replica)) (M1's current is
* its peaking coil's, its drain's only DC path).
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param t_on = 450n
vdd vdd 0 pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias pwl(0 0 5n 0 25n 100u)
* -30 dBm available from 50 ohm: EMF 20 mV peak
vs src 0 dc 0 sin(0 20m 6e9 {t_on})
* time-step marks: a 1 mV sawtooth into 1 kohm, tied to nothing else, whose corners force a
* time point every 2 ps while the tone runs (the run may take 20 ps steps before it)
vtick tick 0 pwl(0 0 {t_on} 0 {t_on+1p} 1m {t_on+2p} 0 r={t_on})
rtick tick 0 1k
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
xdut p1 p2 vdd 0 ibias lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
save v(p2) @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vds] @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss]
+ l.xdut.xld1.l1#branch @n.xdut.xcore.xbias.xmr.nsg13_lv_nmos[ids]
tran 2p 454n 0 20p
wrdata function.txt v(p2)
echo 6e9 -30 452e-9 > function_tone.txt
meas tran m1_vds find @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vds] at=449n
meas tran m1_vdsat find @n.xdut.xcore.xcg.xm1_01.nsg13_lv_nmos[vdss] at=449n
meas tran m4_vds find @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vds] at=449n
meas tran m4_vdsat find @n.xdut.xcore.xsf.xm4.nsg13_lv_nmos[vdss] at=449n
meas tran mpr_vds find @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] at=449n
meas tran mpr_vdsat find @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss] at=449n
meas tran i_m1 find l.xdut.xld1.l1#branch at=449n
meas tran i_rep find @n.xdut.xcore.xbias.xmr.nsg13_lv_nmos[ids] at=449n
let m1_replica_ratio = i_m1 / (20 * i_rep)
let m1_margin_mv = (m1_vds - m1_vdsat) * 1e3
let m4_margin_mv = (m4_vds - m4_vdsat) * 1e3
print m1_margin_mv
let feed_margin_mv = (abs(mpr_vds) - abs(mpr_vdsat)) * 1e3
print m4_margin_mv
print feed_margin_mv
print m1_replica_ratio
.endc
.end
