* lna_sf: source-follower output buffer
.subckt lna_sf D2 RFOUT VB4 VDDB VSS

* coupling, 2.0 pF
XCc2 D2 G3 cap_cmim w=36.5u l=36.5u

* R_b3: 9.8 kohm from VDDB
* G3 at the follower's own supply, so M3 runs at VDS = VGS and M4 keeps the headroom (F8).
XRb3 VDDB G3 VSS rppd w=0.5u l=19u b=0

* M3: 5.8 mA, 8 units of 5 x 2.4 um (96 um)
* 2.4 um fingers for gm at the hot, slow corner, from the coil and current search of F18
XM3_1 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_2 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_3 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_4 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_5 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_6 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_7 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0
XM3_8 VDDB G3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=5 rfmode=1 pre_layout=0

* M4: sink, 156 um of 3 um fingers, l = 0.2 um, 37 uA/um
* Short for a low VDSAT, and no wider, because its drain capacitance loads RFOUT (F18).
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=156u l=0.2u ng=52 pre_layout=0

* output block, 3.0 pF; bottom plate on the low-impedance RFOUT side
XCout S3 RFOUT cap_cmim w=44.7u l=44.7u

* wire loads from the extraction
XW D2 RFOUT VB4 VDDB VSS G3 S3 lna_sf_wires

.ends lna_sf
