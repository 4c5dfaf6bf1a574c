* wake: stage currents and a 6 GHz tone 1 us after EN rises with a change of GS
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param t_off = 1u
.param t_on = 6u
.param t_tone = {t_on+1.001u}
.param gs_start = 0
.param gs_wake = 1
* power-down is entered from high gain and left into the other mode
.param gs_pd = {1-gs_wake}
* supply edge, bias rising with it; dc values for the ac runs
vdd vdd 0 dc {vdd} pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias dc 100u pwl(0 0 5n 0 25n 100u)
* -30 dBm available from 50 ohm from t_tone: EMF 20 mV peak
vs src 0 dc 0 ac 1 sin(0 20m 6e9 {t_tone})
* time-step marks
* A 70 GHz sine across 1 pF, tied to nothing else, holds the time step near 2 ps through its
* truncation error once the tone runs; the breakpoint at t_tone keeps a long step from jumping it.
vtick tick 0 sin(0 1 70e9 {t_tone})
ctick tick 0 1p
vmark mark 0 pwl(0 0 {t_tone} 0 {t_tone+1p} 1)
rmark mark 0 1k
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* EN follows the supply, falls at t_off and rises at t_on; GS changes with each EN edge
ven en 0 dc {vdd} pwl(0 0 5n 0 25n {vdd} {t_off} {vdd} {t_off+100p} 0 {t_on} 0 {t_on+100p} {vdd})
vgs gs 0 dc {gs_wake*vdd} pwl(0 0 5n 0 25n {gs_start*vdd} {t_off} {gs_start*vdd} {t_off+100p} {gs_pd*vdd}
+ {t_on} {gs_pd*vdd} {t_on+100p} {gs_wake*vdd})
xdut p1 p2 vdd 0 ibias gs en lna

* copies of R_F1 (VDD to VDDF) and R_F2 (VDD to VDDB) at the same terminal voltages
* The core's filter currents are read through these; a copy draws its own mismatch, so no samples.
ecv vddc 0 vdd 0 1
ecf vddfc 0 xdut.xcore.vddf 0 1
ecb vddbc 0 xdut.xcore.vddb 0 1
vrf1 vddc rf1 0
xrf1a rf1 vddfc 0 rppd w=10u l=1.0u b=0
xrf1b rf1 vddfc 0 rppd w=10u l=1.0u b=0
xrf1c rf1 vddfc 0 rppd w=10u l=1.0u b=0
xrf1d rf1 vddfc 0 rppd w=10u l=1.0u b=0
xrf1e rf1 vddfc 0 rppd w=10u l=1.0u b=0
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

* 6 GHz gain of each settled mode
* With a 1 V EMF behind 50 ohm and a 50 ohm load, S21 = 2 v(p2).
foreach gs 0 1
  alterparam gs_wake = $gs
  reset
  ac lin 3 5.9e9 6.1e9
  let s21_mag = 2 * mag(v(p2))
  wrdata ac_{$gs}.txt s21_mag
  destroy all
end

* settled currents: fast power-up with EN on in each mode, read late
save v(vdd) vdd#branch l.xdut.xld1.l1#branch l.xdut.xld2.l1#branch vrf1#branch vrf2#branch
alterparam t_off = 20u
alterparam t_on = 30u
foreach gs 0 1
  alterparam gs_start = $gs
  reset
  tran 10n 5u 0 10n
  let isup = -vdd#branch
  let ild1 = l.xdut.xld1.l1#branch
  let ild2 = l.xdut.xld2.l1#branch
  let irf1 = vrf1#branch
  let irf2 = vrf2#branch
  wrdata settled_{$gs}.txt isup v(vdd) ild1 ild2 irf1 irf2
  destroy all
end

* from settled high gain into power-down, then awake into the other mode: GS 0 -> 1, 1 -> 0
save v(en) v(gs) v(src) v(p2) l.xdut.xld1.l1#branch l.xdut.xld2.l1#branch vrf1#branch vrf2#branch
alterparam t_off = 1u
alterparam t_on = 6u
alterparam gs_start = 0
foreach gs 1 0
  alterparam gs_wake = $gs
  reset
  tran 10n 7.00405u 0 10n
  let ild1 = l.xdut.xld1.l1#branch
  let ild2 = l.xdut.xld2.l1#branch
  let irf1 = vrf1#branch
  let irf2 = vrf2#branch
  wrdata wake_{$gs}.txt v(en) v(gs) v(src) v(p2) ild1 ild2 irf1 irf2
  destroy all
end
.endc
.end
