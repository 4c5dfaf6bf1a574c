* pd: supply current in power-down, entered from settled high gain
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param t_low = 500n
.param t_off = 1u
.param gs_on = 0
.param en_open = 0
* supply edge, bias rising with it
vdd vdd 0 pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias pwl(0 0 5n 0 25n 100u)
rs p1 0 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain, or low gain from t_low when gs_on = 1
vgs gs 0 pwl(0 0 {t_low} 0 {t_low+100p} {gs_on*vdd})
* EN follows the supply and falls at t_off; with en_open = 1 it stays up and the switch opens instead
ven ensrc 0 pwl(0 0 5n 0 25n {vdd} {t_off} {vdd} {t_off+100p} {en_open*vdd})
vsw swctl 0 pwl(0 1 {t_off} 1 {t_off+100p} {1-en_open})
sen ensrc en swctl 0 en_switch
* EN pad and its ESD, which an open pin keeps
cpaden en 0 1p
.model en_switch sw vt=0.5 vh=0 ron=1 roff=1e12
xdut p1 p2 vdd 0 ibias gs en lna
* gear integration and 5 ns steps at most: the EN and GS edges switch 10 pF lines in a few hundred ps
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) vdd#branch v(ibias) v(ensrc) v(swctl) ven#branch

* GS = 0 and GS = 1
foreach gs 0 1
  alterparam gs_on = $gs
  reset
  tran 10n 7.1u 0 5n
  let isup = -vdd#branch
  let ien = -ven#branch
  let cmd = v(ensrc) * v(swctl)
  wrdata pd_gs{$gs}.txt isup ien v(ibias) v(vdd) cmd
  destroy all
end

* EN opened, GS = 0
alterparam gs_on = 0
alterparam en_open = 1
reset
tran 10n 7.1u 0 5n
let isup = -vdd#branch
let ien = -ven#branch
let cmd = v(ensrc) * v(swctl)
wrdata pd_open.txt isup ien v(ibias) v(vdd) cmd
.endc
.end
