* model_modes_tran: a 6 GHz tone through a wake from power-down and both GS edges
* benches/model_modes.py inserts the corner, the core and the coils after this title line.
* EN rises at t_en from a settled power-down; GS rises at t_lg and falls at t_hg.
.param t_en = 5n
.param t_lg = 600n
.param t_hg = 700n
.param gs_dc = 0
* tone bursts: every 25 ns through the wake, then from lead before each GS edge for span
* Every edge falls on a whole number of periods of the tone and of the tick, so each burst
* starts and ends on a zero.
.param wake_first = 25n
.param wake_burst = 2n
.param wake_spacing = 25n
.param wake_last = 475n
.param lead = 2n
.param span = 24n
* dc values for the ac runs
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
ven en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
vgs gs 0 dc {gs_dc*vdd} pwl(0 0 {t_lg} 0 {t_lg+100p} {vdd} {t_hg} {vdd} {t_hg+100p} 0)

* burst gate: the wake's bursts, cut after wake_last, and the two GS windows
vwake wake 0 pulse(0 1 {wake_first} 1p 1p {wake_burst-1p} {wake_spacing})
rwake wake 0 1k
vgsw gsw 0 pwl(0 0 {t_lg-lead} 0 {t_lg-lead+1p} 1 {t_lg-lead+span} 1 {t_lg-lead+span+1p} 0
+ {t_hg-lead} 0 {t_hg-lead+1p} 1 {t_hg-lead+span} 1 {t_hg-lead+span+1p} 0)
rgsw gsw 0 1k
bwin win 0 v = v(wake) * (time < {wake_last + wake_burst + 1n} ? 1 : 0) + v(gsw)
rwin win 0 1k

* -30 dBm available from 50 ohm in the bursts: EMF 20 mV peak
bsrc src 0 v = 20m * sin(2 * pi * 6e9 * time) * v(win)
* time-step marks
* A 35 GHz sine across 1 pF, tied to nothing else, holds the time step near 4 ps (44 points a
* period of the tone) through its truncation error during each burst, as in gs_settle.
btick tick 0 v = sin(2 * pi * 35e9 * time) * v(win)
ctick tick 0 1p

* the ac runs drive through vac, the transient from bsrc
vac src_ac src dc 0 ac 1
rs src_ac p1 50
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

* 6 GHz gain of each settled gain state
* With a 1 V EMF behind 50 ohm and a 50 ohm load, S21 = 2 v(p2).
foreach gs 0 1
  alterparam gs_dc = $gs
  reset
  ac lin 3 5.9e9 6.1e9
  let s21_mag = 2 * mag(v(p2))
  wrdata ac_{$gs}.txt s21_mag
  destroy all
end

* from a settled power-down: EN rises, then GS rises and falls
alterparam gs_dc = 0
reset
save v(en) v(gs) v(win) v(src) v(p2)
tran 10n 730n 0 10n
wrdata modes_tran.txt v(en) v(gs) v(win) v(src) v(p2)
.endc
.end
