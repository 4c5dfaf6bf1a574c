* lna: the core with its four Q = 10 inductors
.subckt lna RFIN RFOUT VDD VSS IBIAS GS EN
xcore RFIN RFOUT VDD VSS IBIAS GS EN IN_A SRC1 LS_B D1T D1 D2T D2 lna_core
* L1: series line of the T-match
xl1 IN_A SRC1 ind_q10 l=0.43n
* L_s: T-match shunt
xls SRC1 LS_B ind_q10 l=6.55n
* L_D1: common-gate peaking
xld1 D1T D1 ind_q10 l=3.4n
* L_D2: gain-stage peaking, near 10 GHz
xld2 D2T D2 ind_q10 l=1.6n
.ends lna
