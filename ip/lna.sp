* lna: the whole 3.1-10.6 GHz LNA, the drawn core lna_core with its four Q = 10 inductors
* (ind_q10, 3.77 ohm/nH in series, outside the drawn core).
* Ports: RFIN RFOUT VDD VSS IBIAS (IBIAS sinks 100 uA from an external reference).
.subckt lna RFIN RFOUT VDD VSS IBIAS
xcore RFIN RFOUT VDD VSS IBIAS IN_A SRC1 LS_B D1T D1 D2T D2 lna_core
* L1: series line of the T-match, 0.4 nH; with C_in it sets the band edges of S11
xl1 IN_A SRC1 ind_q10 l=0.4n
* L_s: T-match shunt, 8 nH (30.2 ohm): R_p(3.1 GHz) = 725 ohm with R_s, 50/R_p = 0.07; carries
* M1's 2 mA to R_s
xls SRC1 LS_B ind_q10 l=8n
* L_D1: shunt peaking of the common-gate load, 4.6 nH against about 121 fF at D1
xld1 D1T D1 ind_q10 l=4.6n
* L_D2: shunt peaking of the gain stage's load, 1.9 nH; R_D2 damps it (branch Q 0.95 at 10.6 GHz)
xld2 D2T D2 ind_q10 l=1.9n
.ends lna
