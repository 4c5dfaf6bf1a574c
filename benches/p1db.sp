* p1db: input 1 dB compression point at 6 GHz
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
vs src 0 dc 0 sin(0 1m 6e9)
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain, on
vgs gs 0 0
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
shell rm -f p1db.txt
save v(p2)
* each drive from the operating point for 4 ns; the tone is taken over 2-4 ns
foreach pin -44 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -12 -10 -5 0 5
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
