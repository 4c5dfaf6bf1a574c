* function: power-up from a real supply edge (0 to vdd in 20 ns from 5 ns, with the 100 uA bias
* source), then a 6 GHz tone of -30 dBm available power from a 50 ohm source from 450 ns, into
* 50 ohm; 60 fF pads. Figures: benches/rfmeas.py function, over the 12 periods from 452 ns.
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param t_on = 450n
vdd vdd 0 pwl(0 0 5n 0 25n {vdd})
ibias vdd ibias pwl(0 0 5n 0 25n 100u)
* -30 dBm available from 50 ohm: EMF 20 mV peak
vs src 0 dc 0 sin(0 20m 6e9 {t_on})
* time-step marks: a 1 mV sawtooth into 1 kohm, tied to nothing else, whose corners force a
* time point every 2 ps while the tone runs (the run may take 20 ps steps before it)
vtick tick 0 pwl(0 0 {t_on} 0 {t_on+1p} 1m {t_on+2p} 0 r={t_on})
rtick tick 0 1k
rs src p1 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
xdut p1 p2 vdd 0 ibias lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
save v(p2)
tran 2p 454n 0 20p
wrdata function.txt v(p2)
echo 6e9 -30 452e-9 > function_tone.txt
.endc
.end
