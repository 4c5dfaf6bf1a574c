* lna_core: the drawn core, everything but the four inductors
.subckt lna_core RFIN RFOUT VDD VSS IBIAS GS EN IN_A SRC1 LS_B D1T D1 D2T D2
xvddf VDD VDDF VDDB VSS lna_vddf
xbias IBIAS EN VG1 VB2 VB4 NPG VDD VSS lna_bias
xcg RFIN IN_A SRC1 LS_B D1T D1 VG1 VGH VGL VDDL VSS lna_cg
xstep GS EN NPG VGH VGL VDDL VDDF VDD VSS lna_step
xcs D1 D2T D2 VB2 VDDF VSS lna_cs
xsf D2 RFOUT VB4 VDDB VSS lna_sf
* wire loads from the extraction: the nets between blocks here, each block's own nets in it
* Every MOS of the blocks takes pre_layout=0, as the extraction writes them, because these loads
* stand for the drawn wiring; the kit's default would count it again (F30).
xw RFIN RFOUT VDD VSS IBIAS GS EN IN_A SRC1 LS_B D1T D1 D2T D2 VDDF VDDB VG1 VB2 VB4 NPG VGH VGL VDDL lna_core_wires
.ends lna_core
