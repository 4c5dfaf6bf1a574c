* lna: the whole 3.1-10.6 GHz LNA, the drawn core lna_core with its four Q = 10 inductors
* (ind_q10, 3.77 ohm/nH in series, outside the drawn core).
* Ports: RFIN RFOUT VDD VSS IBIAS (IBIAS sinks 100 uA from an external reference).
.subckt lna RFIN RFOUT VDD VSS IBIAS
xcore RFIN RFOUT VDD VSS IBIAS IN_A SRC1 LS_B D1T D1 D2T D2 lna_core
* L1: series line of the T-match, 0.43 nH; with C_in it sets the band edges of S11
xl1 IN_A SRC1 ind_q10 l=0.43n
* L_s: T-match shunt, 3.83 nH (14.4 ohm): with R_s, R_p(3.1 GHz) = 305 ohm in parallel with
* M1's input; it resonates with the source node's capacitance near 7 GHz and carries M1's
* current to R_s
xls SRC1 LS_B ind_q10 l=3.83n
* L_D1: shunt peaking of the common-gate load, 7.2 nH against about 130 fF at D1 (peak near
* 5-6 GHz)
xld1 D1T D1 ind_q10 l=7.2n
* L_D2: shunt peaking of the gain stage's load, 2.44 nH against about 110 fF at D2 (peak near
* 10 GHz); R_D2 damps it
xld2 D2T D2 ind_q10 l=2.44n
.ends lna
