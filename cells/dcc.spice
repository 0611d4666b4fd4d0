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
XMNSD snd vbl VSS VSS sg13_lv_nmos w=26u l=1u ng=4
* 5.2 x VBD unit, 260 uA
* The nmos edge carries the trim. Its current sets the unit step, about 22 ps at tt.
Cwire_dly dly VSS 2f
* wire estimate

* delayed path, finishing stacks
* Each stack conducts only while CLK holds and completes the swing, which the starved current
* alone leaves short at code 1111.
* The pmos stack waits for the strobe, so the strobe stays on the direct path. It brings dly
* back to VDD before the next edge at code 1111 at every corner, so the top steps keep their
* size in steady clocking as after a full reset.
XMPFD dly CLK fpd VDD sg13_lv_pmos w=4u l=0.13u
* reset within the phase at ss
XMPGD fpd direct VDD VDD sg13_lv_pmos w=4u l=0.13u
* released by the strobe
XMNFD dly CLK fnd VSS sg13_lv_nmos w=0.75u l=0.13u
* after the restoring stage only
XMNGD fnd delayed VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* delayed path, trim loads
* A half cell of 1.84 um square is about 5.4 fF, so a unit is about 10.7 fF and 22 ps at tt.
* Every load is built from half cells, which keeps the lag at exactly half a unit.
XCLD dly lagd cap_cmim w=1.84u l=1.84u
* fixed lag, half a unit
XSLD lagd VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* lag switch held on
XC0D dly b0d cap_cmim w=1.84u l=1.84u m=2
* one unit
XS0D b0d TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2
* 0.5u per half cell, a few ps of RC
XC1D dly b1d cap_cmim w=1.84u l=1.84u m=4
* two units
XS1D b1d TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XC2D dly b2d cap_cmim w=1.84u l=1.84u m=8
* four units
XS2D b2d TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8
XC3D dly b3d cap_cmim w=1.84u l=1.84u m=16
* eight units, one above the three others together
XS3D b3d TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=16

* delayed path, restoring stage
* A plain inverter trips where its pmos turns on. At 1.08 V and ss both of its devices are
* barely on near VDD/2, so it switched with dly near 0.3 V at ss_cold against 0.42 V at ff_hot,
* and most of the spread over corners came from there.
* Here the nmos fights a copy of the bias current and a pmos on dly, so the trip sits near the
* starving gate voltage and the pull-up no longer waits for the pmos. The copy alone gives a
* trip that rises with the threshold, which slow devices with bcs passives cannot afford. The
* pmos's share grows with its gate drive, so it lowers the trip where the devices are slow and
* raises it at high supply.
XMNRD delayed dly VSS VSS sg13_lv_nmos w=4u l=0.13u
* trip against the pull-up current
XMPQD delayed VPS VDD VDD sg13_lv_pmos w=10u l=0.3u ng=2
* about 100 uA, short for little drain load
XMPRD delayed dly VDD VDD sg13_lv_pmos w=4u l=0.13u
* share of the trip, finishes the rise
Cwire_delayed delayed VSS 1f
* wire estimate

* direct path, starved inverter
XMPSA spa VPS VDD VDD sg13_lv_pmos w=42u l=1u ng=8
* strobe edge, 4.2 x diode, 210 uA
* Code 0000 sits between the strobe edge and the delayed path's trim edge. This current places
* it at about 48.5 to 51.5 % over the corners and the crossings.
XMPIA dir CLK spa VDD sg13_lv_pmos w=6u l=0.13u ng=2
* as the delayed path
XMNIA dir CLK sna VSS sg13_lv_nmos w=4u l=0.13u
* switch for the raised current
XMNSA sna vbl VSS VSS sg13_lv_nmos w=50u l=1u ng=4
* 10 x VBD unit, 500 uA
* The direct path keeps a plain restoring inverter, which rises later than the delayed path's
* stage at ss. This edge only has to lead the delayed one at code 0000, so its current is raised.
* At 500 uA it leads at every corner and crossing, so the first step is a whole unit.
Cwire_dir dir VSS 2f
* wire estimate

* direct path, finishing stacks
XMPFA dir CLK fpa VDD sg13_lv_pmos w=1.5u l=0.13u
* finishes the dir reset
XMPGA fpa direct VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMNFA dir CLK fna VSS sg13_lv_nmos w=0.75u l=0.13u
XMNGA fna direct VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* direct path, same loads held off
* same code 0000 load as dly
XCLA dir laga cap_cmim w=1.84u l=1.84u
XSLA laga VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0A dir b0a cap_cmim w=1.84u l=1.84u m=2
XS0A b0a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2
XC1A dir b1a cap_cmim w=1.84u l=1.84u m=4
XS1A b1a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=4
XC2A dir b2a cap_cmim w=1.84u l=1.84u m=8
XS2A b2a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8
XC3A dir b3a cap_cmim w=1.84u l=1.84u m=16
XS3A b3a VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=16

* direct path, restoring inverter
XMPRA direct dir VDD VDD sg13_lv_pmos w=4u l=0.13u
* rise ahead of the delayed clock
XMNRA direct dir VSS VSS sg13_lv_nmos w=2u l=0.13u
* strobe edge
Cwire_direct direct VSS 1f
* wire estimate

* nand combiner
* The delayed clock drives the lower nmos, so the falling edge of CLKO always waits for it.
XMPCA CLKO direct VDD VDD sg13_lv_pmos w=4u l=0.13u
* strobe edge, drives the CLKC tree
XMPCD CLKO delayed VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* small: it only holds CLKO high once the direct pmos has raised it
* A strong delayed pmos would help the strobe edge at the low codes only and move the strobe with the code.
XMNCA CLKO direct stack VSS sg13_lv_nmos w=4u l=0.13u
XMNCD stack delayed VSS VSS sg13_lv_nmos w=4u l=0.13u
Cwire_clko CLKO VSS 2f
* wire estimate

.ends dcc
