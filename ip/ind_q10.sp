* ind_q10: lumped on-chip inductor model, Q = 10 at 6 GHz, outside the drawn core.
* Series R = 2*pi*6GHz*L/10 = 3.77 ohm/nH, fixed over frequency and temperature (tc = 0);
* the same R is the coil's DC resistance. The resistor is noisy (thermal, at the circuit
* temperature), so coil loss shows in .noise.
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {3.7699e9*l} tc1=0 tc2=0
.ends ind_q10
