* proto, extracted by Magic
.subckt proto G S D VSS R T B
X1 D G S VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X2 R D VSS rppd l=2.2u w=0.5u b=0
X3 T B cap_cmim l=10u w=10u
Cw0 B D 9.33e-18
Cw1 D G 1.8419e-16
Cw2 T VSS 2.87282e-15
.ends proto
