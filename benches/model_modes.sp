* model_modes: transistor S21 in each state, noise and compression in each gain state
* benches/model_modes.py inserts the corner, the core and the coils after this title line.
* Each state writes into its own folder (hg, lg, pd), in the files of benches/model_fit.sp.
.param gs_on = 0
.param en_on = 1
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
vs src 0 dc 0 ac 1 sin(0 1m 6e9)
rs src p1 50 noisy=0
rl p2 0 50 noisy=0
cpadi p1 0 60f
cpado p2 0 60f
vgs gs 0 {gs_on*vdd}
ven en 0 {en_on*vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
shell mkdir -p hg lg pd
shell rm -f hg/p1db.txt lg/p1db.txt

* high gain: S21 over the fit band, noise figure
* With a 1 V EMF behind 50 ohm and a 50 ohm load, S21 = 2 v(p2).
ac lin 191 1e9 20e9
let s21 = 2 * v(p2)
wrdata hg/s21.txt real(s21) imag(s21)
noise v(p2) vs lin 76 3.1e9 10.6e9 1
setplot noise1
wrdata hg/noise.txt inoise_spectrum
setplot const

* high gain: compression at 6 GHz, each drive from the operating point for 4 ns
* The drives bracket IP1dB (-16.2 to -17.9 dBm) at every locked corner; the tone is taken over 2-4 ns.
save v(p2)
foreach pin -44 -19 -18 -17 -16 -15
  setplot const
  let a = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vs[sin] = [ 0 $&a 6e9 ]
  tran 2p 4n 0 2p
  wrdata hg/p1db_{$pin}.txt v(p2)
  echo $pin p1db_{$pin}.txt 2e-9 >> hg/p1db.txt
  destroy all
  setplot const
end

* low gain: the same, IP1dB -7.6 to -8.9 dBm
alterparam gs_on = 1
reset
save all
ac lin 191 1e9 20e9
let s21 = 2 * v(p2)
wrdata lg/s21.txt real(s21) imag(s21)
noise v(p2) vs lin 76 3.1e9 10.6e9 1
setplot noise1
wrdata lg/noise.txt inoise_spectrum
setplot const
save v(p2)
foreach pin -44 -10 -9 -8 -7 -6
  setplot const
  let a = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vs[sin] = [ 0 $&a 6e9 ]
  tran 2p 4n 0 2p
  wrdata lg/p1db_{$pin}.txt v(p2)
  echo $pin p1db_{$pin}.txt 2e-9 >> lg/p1db.txt
  destroy all
  setplot const
end

* power-down: S21, its isolation
alterparam gs_on = 0
alterparam en_on = 0
reset
save all
ac lin 191 1e9 20e9
let s21 = 2 * v(p2)
wrdata pd/s21.txt real(s21) imag(s21)
.endc
.end
