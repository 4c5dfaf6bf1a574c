* model_fit: transistor S21, NF and compression for the model bench
* benches/model.py inserts the corner, the core and the coils after this title line.
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
vs src 0 dc 0 ac 1 sin(0 1m 6e9)
rs src p1 50 noisy=0
rl p2 0 50 noisy=0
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

* S21 over the fit band
* With a 1 V EMF behind 50 ohm and a 50 ohm load, S21 = 2 v(p2).
ac lin 191 1e9 20e9
let s21 = 2 * v(p2)
wrdata s21.txt real(s21) imag(s21)

* noise figure
noise v(p2) vs lin 76 3.1e9 10.6e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot const

* compression sweep at 6 GHz
save v(p2)
shell rm -f p1db.txt
foreach pin -44 -24 -22 -21 -20 -19 -18 -17 -16 -15 -12 -8 -4 0 5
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
