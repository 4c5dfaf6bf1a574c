* lna_core: the drawn core of the 3.1-10.6 GHz LNA, everything but its four inductors.
* Ports: RFIN RFOUT VDD VSS IBIAS, then the inductor terminals IN_A SRC1 LS_B D1T D1 D2T D2
* (L1: IN_A-SRC1, L_s: SRC1-LS_B, L_D1: D1T-D1, L_D2: D2T-D2, in lna.sp).
* Signal path: C_in, common-gate M1 with its T-match (lna_cg) -> C_c1, common-source M2 (lna_cs)
* -> C_c2, follower M3 with sink M4 and C_out (lna_sf). Bias: 100 uA into IBIAS, mirrors and the
* CG replica (lna_bias). Supply: RC sections VDD->VDDF (loads of M1, M2) and VDD->VDDB (M3's
* drain) (lna_vddf). Both RF ports are AC-coupled inside.
.subckt lna_core RFIN RFOUT VDD VSS IBIAS IN_A SRC1 LS_B D1T D1 D2T D2
xvddf VDD VDDF VDDB VSS lna_vddf
xbias IBIAS VG1 VB2 VB3 VB4 VDD VSS lna_bias
xcg RFIN IN_A SRC1 LS_B D1T D1 VG1 VDDF VSS lna_cg
xcs D1 D2T D2 VB2 VDDF VSS lna_cs
xsf D2 RFOUT VB3 VB4 VDDB VSS lna_sf
.ends lna_core
