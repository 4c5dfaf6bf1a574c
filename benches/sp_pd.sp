* sp_pd: S-parameters in power-down, the same sweep as sp
.include ../ip/ind_q10.sp
.include ../ip/lna.sp
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cpadi p1 0 60f
cpado p2 0 60f
* power-down, GS as in the sp bench
vgs gs 0 0
ven en 0 0
xdut p1 p2 vdd 0 ibias gs en lna
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 400 50e6 20e9
wrdata sp_pd.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
.endc
.end
