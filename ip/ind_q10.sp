* ind_q10: lumped coil, Q = 10 at 6 GHz
.subckt ind_q10 a b l=1n
L1 a m {l}
* 2 pi 6 GHz L / 10 = 3.77 ohm/nH; the same R at DC and over temperature, noisy
R1 m b {3.7699e9*l} tc1=0 tc2=0
.ends ind_q10
