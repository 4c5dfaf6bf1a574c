* lna_bias: reference, PMOS mirror and the copies that bias M1, M2 and M4
.subckt lna_bias IBIAS EN VG1 VB2 VB4 NPG VDD VSS

* EN pull-down, 1.4-3.7 uA over the corners at EN = 1, so an open pin reads as off
XMEN EN VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 pre_layout=0

* EN buffer: OFF is high in power-down, ON follows EN
XMI1N OFF EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0
XMI1P OFF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 pre_layout=0
XMI2N ON OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
XMI2P ON OFF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0

* reference diode, l = 2 um; IBIAS sits near 0.67 V at tt, and it still sinks the reference in power-down
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=2 pre_layout=0
* 50 uA into the PMOS diode
XMNP NPG NGP VSS VSS sg13_lv_nmos w=3u l=2u ng=1 pre_layout=0
* its gate: pass gate from IBIAS, clamp in power-down
* XMNP is switched at its gate, because a drain switch took 0.2 V of its VDS and about 2.4 % of every stage current.
XMSN IBIAS ON NGP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0
XMSP IBIAS OFF NGP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 pre_layout=0
XMCP NGP OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0

* NPG to VDD in power-down: the mirror and every feed on NPG turn off together
XMPU NPG ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0

* PMOS mirror, 5 um fingers, l = 1 um
XMPD NPG NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10 pre_layout=0
* replica feed, 150 uA = I1 / 20
XMPR NG1I NPG VDD VDD sg13_lv_pmos w=150u l=1u ng=30 pre_layout=0
* M2 copy feed, 100 uA
XMP2 NB2I NPG VDD VDD sg13_lv_pmos w=100u l=1u ng=20 pre_layout=0
* M4 copy feed, 50 uA
XMP4 NB4I NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10 pre_layout=0

* VG1: replica, one unit of M1
XMR NG1D NG1I NRS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=0
* clamp in power-down
XMC1 NG1I OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
* holds the replica's drain near M1's VDS
XR1R NG1I NG1D VSS rppd w=0.5u l=2.2u b=0
* 594 ohm = 20 (R_s + R_Ls): the replica's source sits at SRC1
* R_Ls is the coil's DC resistance, 3.77 ohm/nH x 6.55 nH.
XRR NRS VSS VSS rppd w=2u l=4.28u b=0

* VB2: copy of M2 at its VDS, 100 uA for 5.0 mA
* 1.38 um, not the ratio's 1.12 um, against the narrow-width effect
XM2R NB2D NB2I VSS VSS sg13_lv_nmos w=1.38u l=0.13u ng=1 pre_layout=0
* clamp in power-down
XMC2 NB2I OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
XR2R NB2I NB2D VSS rppd w=0.5u l=2.2u b=0

* VB4: copy of M4 at its VDS, 50 uA for 5.8 mA
* 1.47 um, not the ratio's 1.34 um, against M4's 3 um fingers
XM4R NB4D NB4I VSS VSS sg13_lv_nmos w=1.47u l=0.2u ng=1 pre_layout=0
* clamp in power-down
XMC4 NB4I OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
XR4R NB4I NB4D VSS rppd w=0.5u l=5.7u b=0

* output filters, 2 kohm and 5.05 pF, 16 MHz
XRF1 NG1I VG1 VSS rppd w=0.5u l=3.84u b=0
XCF1 VG1 VSS cap_cmim w=58u l=58u
XRF2 NB2I VB2 VSS rppd w=0.5u l=3.84u b=0
XCF2 VB2 VSS cap_cmim w=58u l=58u
XRF4 NB4I VB4 VSS rppd w=0.5u l=3.84u b=0
XCF4 VB4 VSS cap_cmim w=58u l=58u

* wire loads from the extraction
XW IBIAS EN VG1 VB2 VB4 NPG VDD VSS OFF ON NGP NG1I NB2I NB4I NG1D NRS NB2D NB4D lna_bias_wires

.ends lna_bias
