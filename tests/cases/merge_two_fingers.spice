* two fingers of one device with a shared drain, a dummy, a resistor and wire capacitance
.subckt cell A B OUT VDD VSS
X0 OUT A VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.13u pre_layout=0
X1 VSS A OUT VSS sg13_lv_nmos ad=0.8p pd=4u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X3 OUT B VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X4 OUT VDD VSS rppd l=10u w=1u b=0
C0 OUT VSS 1.5f
C1 A OUT 0.2f
.ends cell
