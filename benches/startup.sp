* startup: stage currents after a slow supply ramp, the reference and then EN, against a fast power-up
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
* slow: VDD over 100 us, IBIAS over 10 us from 110 us, EN at 130 us
.param t_vdd = 100u
.param t_ibias = 110u
.param t_ibias_rise = 10u
.param t_en = 130u
.param t_en_rise = 100p
vdd vdd 0 pwl(0 0 5n 0 {5n+t_vdd} {vdd})
ibias vdd ibias pwl(0 0 {t_ibias} 0 {t_ibias+t_ibias_rise} 100u)
rs p1 0 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain
vgs gs 0 0
ven en 0 pwl(0 0 {t_en} 0 {t_en+t_en_rise} {vdd})
xdut p1 p2 vdd 0 ibias gs en lna

* copy of R_F2 (VDD to VDDB) at the same terminal voltages, to read the follower's current
* A copy draws its own mismatch, so no samples.
ecv vddc 0 vdd 0 1
ecb vddbc 0 xdut.xcore.vddb 0 1
vrf2 vddc rf2 0
xrf2a rf2 vddbc 0 rppd w=10u l=0.5u b=0
xrf2b rf2 vddbc 0 rppd w=10u l=0.5u b=0
xrf2c rf2 vddbc 0 rppd w=10u l=0.5u b=0
xrf2d rf2 vddbc 0 rppd w=10u l=0.5u b=0
* gear integration: the trapezoidal rule stalls on the gain step's line clamps at a GS edge
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) l.xdut.xld1.l1#branch l.xdut.xld2.l1#branch vrf2#branch

* slow start
tran 100n 135.2u 0 100n
let ild1 = l.xdut.xld1.l1#branch
let ild2 = l.xdut.xld2.l1#branch
let irf2 = vrf2#branch
wrdata startup_slow.txt v(en) ild1 ild2 irf2
destroy all

* fast power-up as the power bench, EN with the supply, read late
alterparam t_vdd = 20n
alterparam t_ibias = 5n
alterparam t_ibias_rise = 20n
alterparam t_en = 5n
alterparam t_en_rise = 20n
reset
tran 10n 5u 0 10n
let ild1 = l.xdut.xld1.l1#branch
let ild2 = l.xdut.xld2.l1#branch
let irf2 = vrf2#branch
wrdata startup_fast.txt v(en) ild1 ild2 irf2
.endc
.end
