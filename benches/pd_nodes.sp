* pd_nodes: every gate and bias line against the rail its switch ties it to in power-down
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

* nets inside the blocks: the schematic only, as an extracted netlist renames them
save v(vdd) v(ensrc) v(swctl) v(xdut.xcore.npg) v(xdut.xcore.vg1) v(xdut.xcore.vb2)
+ v(xdut.xcore.vb4) v(xdut.xcore.xbias.ng1i) v(xdut.xcore.xbias.nb2i) v(xdut.xcore.xbias.nb4i)
+ v(xdut.xcore.xcs.g2) v(xdut.xcore.xsf.g3) v(xdut.xcore.vddb) v(xdut.xcore.vgh) v(xdut.xcore.vgl)
+ v(xdut.xcore.xstep.nbi) v(xdut.xcore.xstep.swg)

* GS = 0, GS = 1, then EN opened
foreach run 0 1 2
  if $run = 1
    alterparam gs_on = 1
  end
  if $run = 2
    alterparam gs_on = 0
    alterparam en_open = 1
  end
  reset
  tran 10n 7.1u 0 5n
  let cmd = v(ensrc) * v(swctl)

  * distance of each net from its rail
  let npg = v(vdd) - v(xdut.xcore.npg)
  let vg1 = v(xdut.xcore.vg1)
  let vb2 = v(xdut.xcore.vb2)
  let vb4 = v(xdut.xcore.vb4)
  let ng1i = v(xdut.xcore.xbias.ng1i)
  let nb2i = v(xdut.xcore.xbias.nb2i)
  let nb4i = v(xdut.xcore.xbias.nb4i)
  let g2 = v(xdut.xcore.xcs.g2)
  let g3 = v(xdut.xcore.vddb) - v(xdut.xcore.xsf.g3)
  let vgh = v(xdut.xcore.vgh)
  let vgl = v(xdut.xcore.vgl)
  let nbi = v(xdut.xcore.xstep.nbi)
  let swg = v(vdd) - v(xdut.xcore.xstep.swg)

  wrdata pd_nodes_{$run}.txt cmd npg vg1 vb2 vb4 ng1i nb2i nb4i g2 g3 vgh vgl nbi swg
  destroy all
end
.endc
.end
