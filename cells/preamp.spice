* preamp

.subckt preamp INP INN REFP REFN OUTP OUTN VBN VDD VSS

* pair one, INP against REFP
* 20 um2 per device for the offset budget, W/L of 80 for gm/Id near 15
XM1 OUTN INP S1 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XM2 OUTP REFP S1 VSS sg13_lv_nmos w=40u l=0.5u ng=4
* 100 uA tail
* Fingers of 5 um match the reference in preamp_bias. One 10 um finger carries about 12 % more.
XT1 S1 VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* pair two, INN against REFN
XM3 OUTP INN S2 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XM4 OUTN REFN S2 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XT2 S2 VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* loads, 10 squares for a drop under 0.3 V at ss_hot
XRP VDD OUTP VSS rppd w=2u l=20u b=0
XRN VDD OUTN VSS rppd w=2u l=20u b=0

* wire estimate
Cwire1 S1 VSS 2f
Cwire2 S2 VSS 2f
.ends preamp
