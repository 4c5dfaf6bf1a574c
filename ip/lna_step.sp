* lna_step: gate lines and load supply of the common-gate stage's gain step
.subckt lna_step GS EN NPG VGH VGL VDDL VDDF VDD VSS

* mode decode: HGON = EN and not GS, LGON = EN and GS, each with its complement
XIGP GSB GS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XIGN GSB GS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
XIEP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XIEN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0

XHNP1 HGONB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XHNP2 HGONB GSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XHNN1 HGONB EN HNX VSS sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
XHNN2 HNX GSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
XHIP HGON HGONB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XHIN HGON HGONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0

XLNP1 LGONB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XLNP2 LGONB GS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XLNN1 LGONB EN LNX VSS sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
XLNN2 LNX GS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0
XLIP LGON LGONB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
XLIN LGON LGONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0

* replica of four M1 units at 600 uA, as XMR in lna_bias
* Four, not one, because its feed charges a 10 pF line; with two the high-gain edge took 27 ns.
XMPB1 NBI NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0
XMPB2 NBI NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0
XMPB3 NBI NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0
XMPB4 NBI NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0
XMRB1 NBD NBI NBS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMRB2 NBD NBI NBS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMRB3 NBD NBI NBS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XMRB4 NBD NBI NBS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
XR1B1 NBI NBD VSS rppd w=0.5u l=2.2u b=0
XR1B2 NBI NBD VSS rppd w=0.5u l=2.2u b=0
XR1B3 NBI NBD VSS rppd w=0.5u l=2.2u b=0
XR1B4 NBI NBD VSS rppd w=0.5u l=2.2u b=0
XRRB1 NBS VSS VSS rppd w=2u l=4.28u b=0
XRRB2 NBS VSS VSS rppd w=2u l=4.28u b=0
XRRB3 NBS VSS VSS rppd w=2u l=4.28u b=0
XRRB4 NBS VSS VSS rppd w=2u l=4.28u b=0
XCLB NBI ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 pre_layout=0

* VGH: to the replica in high gain, else to VSS
* 10.1 pF, because VGH is the common-gate bypass of 14 units in high gain
XSHN NBI HGON VGH VSS sg13_lv_nmos w=40u l=0.13u ng=8 pre_layout=0
XSHP NBI HGONB VGH VDD sg13_lv_pmos w=80u l=0.13u ng=16 pre_layout=0
XCLH VGH HGONB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0
XCH1 VGH VSS cap_cmim w=58u l=58u
XCH2 VGH VSS cap_cmim w=58u l=58u

* VGL: to the replica in low gain, else to VSS
XSLN NBI LGON VGL VSS sg13_lv_nmos w=40u l=0.13u ng=8 pre_layout=0
XSLP NBI LGONB VGL VDD sg13_lv_pmos w=80u l=0.13u ng=16 pre_layout=0
XCLL VGL LGONB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0
XCL VGL VSS cap_cmim w=58u l=58u

* VDDL, the load supply of R_D1: VDDF through XSW in high gain
* In low gain R_X carries the current of M1 and the dump and drops what R_D1 no longer does, so D1 keeps its DC level and C_c1 does not kick G2.
XSW VDDL SWG VDDF VDDF sg13_lv_pmos w=800u l=0.13u ng=160 pre_layout=0
* XSW closes only as VGH rises, so VDDL returns with M1's current.
XSWN SWG VGH VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0
XSWP SWG HGON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0
* R_X: 131 ohm
XRX VDDF VDDL VSS rppd w=4.5u l=2u b=0
* VDDL bypass, 5.05 pF with R_T 16.5 ohm
* R_T leaves some of the dump's signal on VDDL, which lowers the step at 3.1 GHz, where the low-gain noise figure binds.
XCT VDDL VTB cap_cmim w=58u l=58u
XRT VTB VSS VSS rppd w=20u l=1u b=0

* wire loads from the extraction
XW GS EN NPG VGH VGL VDDL VDDF VDD VSS GSB ENB HGONB HNX HGON LGONB LNX LGON NBI NBD NBS SWG VTB lna_step_wires

.ends lna_step
