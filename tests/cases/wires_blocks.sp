* blocks of the wire-load test
.subckt lna_core IN OUT VSS
xa IN MID VSS lna_a
xb MID OUT VSS lna_b
xw IN OUT VSS MID lna_core_wires
.ends lna_core

.subckt lna_a IN MID VSS
X1 IN P VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
XW IN VSS P lna_a_wires
.ends lna_a

.subckt lna_b MID OUT VSS
X2 MID Q OUT VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
XW VSS Q lna_b_wires
.ends lna_b
