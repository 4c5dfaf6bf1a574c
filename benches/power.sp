* power: supply power and the drain currents of M1 and M2 after power-up
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
* supply edge, bias rising with it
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
* the coils L_D1 and L_D2 carry the only DC of M1 and M2, so no device is read
save v(vdd) vdd#branch l.xdut.xld1.l1#branch l.xdut.xld2.l1#branch
tran 0.5n 600n
* averages over 500-600 ns; the supply current includes the 100 uA reference
meas tran i_vdd_avg avg vdd#branch from=500n to=600n
meas tran i_m1 avg l.xdut.xld1.l1#branch from=500n to=600n
meas tran i_m2 avg l.xdut.xld2.l1#branch from=500n to=600n
meas tran v_vdd avg v(vdd) from=500n to=600n
let power_mw = -i_vdd_avg * v_vdd * 1e3
let i_m1_ma = i_m1 * 1e3
let i_m2_ma = i_m2 * 1e3
let i_total_ma = -i_vdd_avg * 1e3
print power_mw
print i_total_ma
print i_m1_ma
print i_m2_ma
.endc
.end
