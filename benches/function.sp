* function: power-up, then a 6 GHz tone at -30 dBm
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param t_on = 450n
* supply edge, bias rising with it
vdd vdd 0 pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias pwl(0 0 5n 0 25n 100u)
* -30 dBm available from 50 ohm: EMF 20 mV peak
vs src 0 dc 0 sin(0 20m 6e9 {t_on})
* time-step marks
* A 1 mV sawtooth tied to nothing else forces a time point every 2 ps once the tone runs.
vtick tick 0 pwl(0 0 {t_on} 0 {t_on+1p} 1m {t_on+2p} 0 r={t_on})
rtick tick 0 1k
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain, on with the supply
vgs gs 0 0
ven en 0 pwl(0 0 5n 0 25n {vdd})
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
save v(p2)
tran 2p 454n 0 100p
wrdata function.txt v(p2)
echo 6e9 -30 452e-9 > function_tone.txt
.endc
.end
