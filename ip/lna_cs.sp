* lna_cs: common-source gain stage, shunt-peaked near 10 GHz
.subckt lna_cs D1 D2T D2 VB2 VDDF VSS

* coupling, 1.54 pF, 25 times M2's input
XCc1 D1 G2 cap_cmim w=32u l=32u

* gate bias feed, 9.8 kohm
XRb2 VB2 G2 VSS rppd w=0.5u l=19u b=0

* M2: 4.0 mA, 7 units of 2 x 2 um (28 um), a light load on D1
XM2_1 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_2 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_3 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_4 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_5 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_6 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_7 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* R_D2: 84 ohm, 0.34 V drop; with L_D2 (2.1 nH) it lifts the top of the band
XRd2 VDDF D2T VSS rppd w=8u l=2.3u b=0

* estimated wire loads
XCwg2 G2 VSS cparasitic c=5f
XCwd2 D2 VSS cparasitic c=10f
XCwdt D2T VSS cparasitic c=5f

.ends lna_cs
