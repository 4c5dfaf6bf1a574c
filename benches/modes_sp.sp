* modes_sp: S-parameters in high and low gain, and the gain step between them
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
.param gs_on = 0
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cpadi p1 0 60f
cpado p2 0 60f
* GS from the corner's supply, EN on
vgs gs 0 {gs_on*vdd}
ven en 0 {vdd}
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
sp lin 400 50e6 20e9
wrdata sp_hg.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)

* low gain
alterparam gs_on = 1
reset
sp lin 400 50e6 20e9
wrdata sp_lg.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
.endc
.end
