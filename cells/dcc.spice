* duty-cycle correction

.subckt dcc CLK TRIM0 TRIM1 TRIM2 TRIM3 VBD CLKO VDD VSS

* local VBD filter
* Each discharge kicks the starving gates by tens of millivolts through the switching drains.
* Filter VBD here so that the kick stays small and the step stays even over the codes.
XRBD VBD vbl VSS rppd w=0.5u l=20u b=0
* about 10 kohm
XMCBD VSS vbl VSS VSS sg13_lv_nmos w=20u l=10u ng=2
* gate cap, about 2.3 pF
Cwire_vbl vbl VSS 2f
* wire estimate

* pmos starving bias
XMBN VPS vbl VSS VSS sg13_lv_nmos w=5u l=1u
* VBD unit, 50 uA
XMBP VPS VPS VDD VDD sg13_lv_pmos w=10u l=1u
* diode, 50 uA
XMCPS VDD VPS VDD VDD sg13_lv_pmos w=20u l=10u ng=2
* gate cap to VDD, holds VPS against the kick
Cwire_vps VPS VSS 2f
* wire estimate

* delayed path, starved inverter
XMPSD spd VPS VDD VDD sg13_lv_pmos w=48u l=1u ng=8
* 4.8 x diode, 240 uA
XMPID dly CLK spd VDD sg13_lv_pmos w=6u l=0.13u ng=2
* switch well above the starved current at ss
XMNID dly CLK snd VSS sg13_lv_nmos w=3u l=0.13u
* switch well above the starved current at ss
XMNSD snd vbl VSS VSS sg13_lv_nmos w=28u l=1u ng=4
* 5.6 x VBD unit, 280 uA
* The nmos edge carries the trim, and its current sits a little above the pmos one
* so that the two edges of the direct path take about the same time.
Cwire_dly dly VSS 2f
* wire estimate

* delayed path, finishing stacks
* Each stack conducts only after the restoring inverter has switched, and only while CLK holds.
* It completes the swing, which the starved current alone leaves short at code 1111.
XMPFD dly CLK fpd VDD sg13_lv_pmos w=1.5u l=0.13u
XMPGD fpd delayed VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMNFD dly CLK fnd VSS sg13_lv_nmos w=0.75u l=0.13u
XMNGD fnd delayed VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* delayed path, trim loads
* A half cell of 1.8 um square is about 5 fF, so a unit is about 10 fF and 20 ps at 280 uA.
* Every load is built from half cells, which keeps the lag at exactly half a unit.
XCLD dly lagd cap_cmim w=1.8u l=1.8u
* fixed lag, half a unit
XSLD lagd VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* lag switch held on
XC0D dly b0d cap_cmim w=1.8u l=1.8u m=2
* one unit
XS0D b0d TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2
* 0.5u per half cell, a few ps of RC
XC1D dly b1d cap_cmim w=1.8u l=1.8u m=4
* two units
XS1D b1d TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XC2D dly b2d cap_cmim w=1.8u l=1.8u m=8
* four units
XS2D b2d TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8
XC3D dly b3d cap_cmim w=1.8u l=1.8u m=16
* eight units, one above the three others together
XS3D b3d TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=16

* delayed path, restoring inverter
XMPRD delayed dly VDD VDD sg13_lv_pmos w=4u l=0.13u
XMNRD delayed dly VSS VSS sg13_lv_nmos w=2u l=0.13u
* small, its gate loads the starved node
Cwire_delayed delayed VSS 1f
* wire estimate

* direct path, same devices
XMPSA spa VPS VDD VDD sg13_lv_pmos w=48u l=1u ng=8
XMPIA dir CLK spa VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMNIA dir CLK sna VSS sg13_lv_nmos w=3u l=0.13u
XMNSA sna vbl VSS VSS sg13_lv_nmos w=28u l=1u ng=4
Cwire_dir dir VSS 2f
* wire estimate

* direct path, finishing stacks
XMPFA dir CLK fpa VDD sg13_lv_pmos w=1.5u l=0.13u
XMPGA fpa direct VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMNFA dir CLK fna VSS sg13_lv_nmos w=0.75u l=0.13u
XMNGA fna direct VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* direct path, same loads held off
XCLA dir laga cap_cmim w=1.8u l=1.8u
XSLA laga VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0A dir b0a cap_cmim w=1.8u l=1.8u m=2
XS0A b0a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2
XC1A dir b1a cap_cmim w=1.8u l=1.8u m=4
XS1A b1a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XC2A dir b2a cap_cmim w=1.8u l=1.8u m=8
XS2A b2a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8
XC3A dir b3a cap_cmim w=1.8u l=1.8u m=16
XS3A b3a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=16

* direct path, restoring inverter
XMPRA direct dir VDD VDD sg13_lv_pmos w=4u l=0.13u
XMNRA direct dir VSS VSS sg13_lv_nmos w=2u l=0.13u
Cwire_direct direct VSS 1f
* wire estimate

* nand combiner
* The delayed clock drives the lower nmos, so the falling edge of CLKO always waits for it.
XMPCA CLKO direct VDD VDD sg13_lv_pmos w=4u l=0.13u
* strobe edge, drives the CLKC tree
XMPCD CLKO delayed VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* small: it only holds CLKO high once the direct pmos has raised it
* A strong delayed pmos would help the strobe edge at the low codes only and move the strobe with the code.
XMPXD VDD delayed VDD VDD sg13_lv_pmos w=3.5u l=0.13u
* dummy gate, evens the load of the two restoring inverters
XMNCA CLKO direct stack VSS sg13_lv_nmos w=4u l=0.13u
XMNCD stack delayed VSS VSS sg13_lv_nmos w=4u l=0.13u
Cwire_clko CLKO VSS 2f
* wire estimate

.ends dcc
