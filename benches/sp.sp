* sp: S-parameters, K and |delta| from 0.05 to 20 GHz, and stage gains
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cpadi p1 0 60f
cpado p2 0 60f
* high gain, on
vgs gs 0 0
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
sp lin 400 50e6 20e9
wrdata sp.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
* stage gains with port 1 driving and port 2 as the 50 ohm load
ac lin 96 2e9 11.5e9
wrdata stages.txt mag(v(xdut.d1)/v(p1)) mag(v(xdut.d2)/v(xdut.d1)) mag(v(p2)/v(xdut.d2)) mag(v(p1))
.endc
.end
