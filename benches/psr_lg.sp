* psr_lg: supply to output gain into 50 ohm in low gain
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias dc 100u
rs p1 0 50
rl p2 0 50
cpadi p1 0 60f
cpado p2 0 60f
* low gain, on
vgs gs 0 {vdd}
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
ac dec 40 1e6 10.6e9
wrdata psr.txt mag(v(p2)/v(vdd))
.endc
.end
