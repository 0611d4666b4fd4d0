* clock driver

.subckt clock_driver CLK VBD CLKO CLKB TRK TRKB CLKC CLKD VDD VSS

* dcc input, inverted clock
* The strobe follows the falling edge of the dcc input, so the dcc must see CLK inverted.
XMPB CLKB CLK VDD VDD sg13_lv_pmos w=6u l=0.13u
XMNB CLKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u
* about 30 fF of dcc switch gates
Cwire_clkb CLKB VSS 2f
* wire estimate

* CLKC tree, two stages
XMPC1 c1 CLKO VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XMNC1 c1 CLKO VSS VSS sg13_lv_nmos w=6u l=0.13u
* fanout about five from the nand
Cwire_c1 c1 VSS 3f
* wire estimate
XMPC2 CLKC c1 VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
XMNC2 CLKC c1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4
* 31 comparator clock pins and the wire across the array
* The pmos and nmos widths of both stages also set the nominal duty cycle: check it after any change.

* CLKD beside the last CLKC stage
XMPD CLKD c1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMND CLKD c1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* one register clock pin, rises with CLKC

* track start after the strobe, starved inverter
* Start at CLKO rather than at the rising CLK edge, so that tracking never resumes before the strobe.
XMPT tdl CLKO VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNT tdl CLKO tsn VSS sg13_lv_nmos w=1u l=0.13u
XMNTS tsn VBD VSS VSS sg13_lv_nmos w=5u l=1u
* VBD unit, 50 uA into its own load
Cwire_tdl tdl VSS 2f
* wire estimate

* track start, restoring inverter
XMPTR clkdel tdl VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNTR clkdel tdl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cwire_clkdel clkdel VSS 1f
* wire estimate

* track gate, low while tracking
XMPG hold CLK VDD VDD sg13_lv_pmos w=6u l=0.13u
* hold edge, strong
XMPGD hold clkdel VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNG hold CLK gstack VSS sg13_lv_nmos w=3u l=0.13u
* CLK on the upper nmos, so the hold edge passes one fast device
XMNGD gstack clkdel VSS VSS sg13_lv_nmos w=3u l=0.13u
Cwire_hold hold VSS 2f
* wire estimate

* TRK driver behind a pass gate
* The pass gate stands in for the extra inverter of TRKB, so both sides of the hold edge leave together.
XMPP holdp VSS hold VDD sg13_lv_pmos w=4u l=0.13u
XMNP holdp VDD hold VSS sg13_lv_nmos w=2u l=0.13u
Cwire_holdp holdp VSS 1f
* wire estimate
XMPK TRK holdp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMNK TRK holdp VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* 100 fF of bootstrap switches, strong nmos for the hold edge

* TRKB driver, two stages
XMPKS holdb hold VDD VDD sg13_lv_pmos w=2u l=0.13u
XMNKS holdb hold VSS VSS sg13_lv_nmos w=2u l=0.13u
Cwire_holdb holdb VSS 1f
* wire estimate
XMPKB TRKB holdb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMNKB TRKB holdb VSS VSS sg13_lv_nmos w=4u l=0.13u
* 100 fF of bootstrap switches, strong pmos for the hold edge

.ends clock_driver
