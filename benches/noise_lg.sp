* noise_lg: noise figure over 3.1-10.6 GHz in low gain
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
vs src 0 dc 0 ac 1
* silent source and load, so F = 1 + inoise^2 / (4 k 290 K 50 ohm) at any temperature
rs src p1 50 noisy=0
rl p2 0 50 noisy=0
cpadi p1 0 60f
cpado p2 0 60f
* low gain, on
vgs gs 0 {vdd}
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
noise v(p2) vs lin 76 3.1e9 10.6e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
