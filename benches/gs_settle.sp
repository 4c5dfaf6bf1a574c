* gs_settle: a 6 GHz tone's envelope after each GS edge, against the gain of the new mode
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
* GS rises at t_lg and falls at t_hg; the tone and the fine steps run from lead before each edge for span
.param t_lg = 1u
.param t_hg = 1.5u
.param lead = 3n
.param span = 60n
* the span holds whole periods of the tone and of the tick, so each burst ends on a zero
.param f_tick = 35e9
.param gs_dc = 0
* supply edge, bias rising with it; dc values for the ac runs
vdd vdd 0 dc {vdd} pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias dc 100u pwl(0 0 5n 0 25n 100u)
ven en 0 dc {vdd} pwl(0 0 5n 0 25n {vdd})
vgs gs 0 dc {gs_dc*vdd} pwl(0 0 {t_lg} 0 {t_lg+100p} {vdd} {t_hg} {vdd} {t_hg+100p} 0)

* -30 dBm available from 50 ohm in two bursts: EMF 20 mV peak
* Each burst ends where a sine of opposite sign starts, a whole number of periods later.
vs1 src s1 dc 0 ac 1 sin(0 20m 6e9 {t_lg-lead})
vs2 s1 s2 sin(0 -20m 6e9 {t_lg-lead+span})
vs3 s2 s3 sin(0 20m 6e9 {t_hg-lead})
vs4 s3 0 sin(0 -20m 6e9 {t_hg-lead+span})

* time-step marks
* A 35 GHz sine across 1 pF, tied to nothing else, holds the time step near 4 ps (44 points a
* period of the tone) through its truncation error during each burst; the window's breakpoints
* keep a long step from jumping it. At 70 GHz (2 ps) a stand-in 8 dB step settled within 0.1 ns
* of the times found here, at twice the run time.
vtick1 tick t1 sin(0 1 {f_tick} {t_lg-lead})
vtick2 t1 t2 sin(0 -1 {f_tick} {t_lg-lead+span})
vtick3 t2 t3 sin(0 1 {f_tick} {t_hg-lead})
vtick4 t3 0 sin(0 -1 {f_tick} {t_hg-lead+span})
ctick tick 0 1p
vwin win 0 pwl(0 0 {t_lg-lead} 0 {t_lg-lead+1p} 1 {t_lg-lead+span} 1 {t_lg-lead+span+1p} 0
+ {t_hg-lead} 0 {t_hg-lead+1p} 1 {t_hg-lead+span} 1 {t_hg-lead+span+1p} 0)
rwin win 0 1k

rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
xdut p1 p2 vdd 0 ibias gs en lna
* gear integration: the trapezoidal rule stalls on the gain step's line clamps at a GS edge
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 6 GHz gain of each settled mode
* With a 1 V EMF behind 50 ohm and a 50 ohm load, S21 = 2 v(p2).
foreach gs 0 1
  alterparam gs_dc = $gs
  reset
  ac lin 3 5.9e9 6.1e9
  let s21_mag = 2 * mag(v(p2))
  wrdata ac_{$gs}.txt s21_mag
  destroy all
end

* settled high gain, to low gain and back
alterparam gs_dc = 0
reset
save v(gs) v(win) v(src) v(p2)
tran 10n 1.558u 0 10n
wrdata gs_settle.txt v(gs) v(win) v(src) v(p2)
.endc
.end
