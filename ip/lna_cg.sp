* lna_cg: common-gate input stage with its T-match
.subckt lna_cg RFIN IN_A SRC1 LS_B D1T D1 VG1 VGH VGL VDDL VSS

* input block, 1.54 pF; bottom plate on IN_A keeps its parasitic off the pad
XCIN RFIN IN_A cap_cmim w=32u l=32u

* M1: 3.0 mA, 20 units of 2 x 2 um (80 um)
* Separate units, because the RF model's 40 ohm gate resistance is per instance (F2).
* always on: 6 units, which carry about 30 % of the signal current in low gain
XM1_01 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_02 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_03 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_04 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_05 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_06 D1 VG1 SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0

* high gain only: 14 units on VGH
XM1_07 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_08 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_09 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_10 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_11 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_12 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_13 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_14 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_15 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_16 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_17 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_18 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_19 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XM1_20 D1 VGH SRC1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0

* low-gain dump: 16 units on VGL, drains on VDDL
* 16, not 17: each unit's junction at SRC1 adds low-gain NF at 10.6 GHz, and 17 missed 15 dB at ff_hot.
* They hold SRC1's current and the input match while most of the signal bypasses D1.
* SRC1 is on the inner diffusion (the model's drain), half the junction of the outer pair.
XMD_01 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_02 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_03 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_04 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_05 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_06 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_07 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_08 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_09 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_10 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_11 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_12 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_13 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_14 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_15 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMD_16 SRC1 VGL VDDL VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0

* R_s: 5 ohm; with L_s (6.55 nH, 24.7 ohm) SRC1 sits near 90 mV at tt
XRS LS_B VSS VSS rppd w=40u l=0.5u b=0

* R_D1: 184 ohm, 0.55 V drop at 3.0 mA
* M1's current, not R_D1, was cut to hold M1's headroom at ff_hot, because R_D1 sets the noise at 3.1 GHz (F18).
XRD1 VDDL D1T VSS rppd w=8u l=5.4u b=0

* gate bypass, 2 x 5.05 pF
* No series resistor here: its noise reaches a common-gate input almost in full.
XCB1 VG1 VSS cap_cmim w=58u l=58u
XCB2 VG1 VSS cap_cmim w=58u l=58u

.ends lna_cg
