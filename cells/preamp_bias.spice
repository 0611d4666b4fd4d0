* preamp_bias

.subckt preamp_bias IBIAS VBN VBD VDD VSS

* IBIAS reference, 50 uA into the pin
* unit for every mirror below: w=5u l=1u carries 50 uA
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=1u
* long L keeps the 62 preamp tails close to the reference at their low Vds

* preamp tails share VBN directly
* VBN is the reference gate itself, so the tails are plain w=10u l=1u copies at 100 uA
XRVBN IBIAS VBN VSS rppd w=1u l=4u b=0
XCVBN VBN VSS cap_cmim w=20u l=20u
* The RC of about 1.4 kohm and 600 fF keeps kickback from 62 tail gates off the reference.

* dcc starving bias, a separate branch
* The dcc switches every period and would couple onto VBN, so it gets its own diode.
XMTAP VPB IBIAS VSS VSS sg13_lv_nmos w=5u l=1u
XMPD VPB VPB VDD VDD sg13_lv_pmos w=10u l=1u
XMPM VBD VPB VDD VDD sg13_lv_pmos w=10u l=1u
XMDIO VBD VBD VSS VSS sg13_lv_nmos w=5u l=1u
XCVBD VBD VSS cap_cmim w=10u l=10u

.ends preamp_bias
