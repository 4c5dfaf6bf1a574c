* p1db_lg: input 1 dB compression point at 6 GHz in low gain
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
vs src 0 dc 0 sin(0 1m 6e9)
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* low gain, on
vgs gs 0 {vdd}
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
shell rm -f p1db.txt
save v(p2)
* each drive from the operating point for 4 ns; the tone is taken over 2-4 ns
foreach pin -44 -24 -16 -12 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 5
  setplot const
  let a = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vs[sin] = [ 0 $&a 6e9 ]
  tran 2p 4n 0 2p
  wrdata p1db_{$pin}.txt v(p2)
  echo $pin p1db_{$pin}.txt 2e-9 >> p1db.txt
  destroy all
  setplot const
end
.endc
.end
