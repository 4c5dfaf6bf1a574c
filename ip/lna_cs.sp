* lna_cs: common-source gain stage, shunt-peaked near 10 GHz
.subckt lna_cs D1 D2T D2 VB2 VDDF VSS

* coupling, 1.54 pF
XCc1 D1 G2 cap_cmim w=32u l=32u

* gate bias feed, 9.8 kohm
XRb2 VB2 G2 VSS rppd w=0.5u l=19u b=0

* M2: 5.0 mA, 7 units of 2 x 4 um (56 um)
* Wide for a low VDSAT and current density, so that its gm holds at the hot, slow corner (F18).
XM2_1 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_2 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_3 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_4 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_5 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_6 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0
XM2_7 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1 pre_layout=0

* R_D2: 73 ohm, 0.36 V drop; with L_D2 (1.6 nH) it lifts the top of the band
XRd2 VDDF D2T VSS rppd w=8u l=1.96u b=0

* wire loads from the extraction
XW D1 D2 VSS G2 lna_cs_wires

.ends lna_cs
