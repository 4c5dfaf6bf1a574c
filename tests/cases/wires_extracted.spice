* lna_core, extracted by Magic
.subckt lna_core IN OUT VSS
X0 IN xa_p VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 mid xb_q OUT VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Rfloat0 net_1 0 1e15
Cw0 IN VSS 2e-15
Cw1 IN mid 1e-15
Cw2 xa_p VSS 3e-15
Cw3 xa_p IN 8e-16
Cw4 xa_p xb_q 1e-15
Cw5 mid OUT 2e-16
Cw6 net_1 OUT 2e-15
Cw7 net_1 VSS 2e-15
.ends lna_core
