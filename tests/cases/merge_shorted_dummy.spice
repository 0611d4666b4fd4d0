* a Miller dummy in three fingers whose drain and source are one net, with Magic's strap areas
.subckt cell IN OUT VSS
X0 OUT IN OUT VSS sg13_lv_nmos ad=7.2p pd=72u as=7.2p ps=72u w=10u l=0.5u pre_layout=0
X1 OUT IN OUT VSS sg13_lv_nmos ad=7.2p pd=72u as=7.2p ps=72u w=10u l=0.5u pre_layout=0
X2 OUT IN OUT VSS sg13_lv_nmos ad=7.2p pd=73u as=7.15p ps=72u w=10u l=0.5u pre_layout=0
.ends cell
