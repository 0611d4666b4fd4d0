* clock driver

.subckt clock_driver CLK CLKO CLKB TRK TRKB CLKC CLKD VDD VSS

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

* track gate, low while CLK and CLKO are both high
* Tracking starts on the rising dcc output, so TRK runs beside the CLKC tree and the switch
* gates come up about 0.1 ns after CLKC reaches the array, when the comparator inputs are cut off.
* The hold edge stays on CLK, because CLKO falls at least one dcc delay after CLK does.
XMPG hold CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* hold edge, strong
XMPGD hold CLKO VDD VDD sg13_lv_pmos w=2u l=0.13u
XMNG hold CLK gstack VSS sg13_lv_nmos w=12u l=0.13u ng=2
* CLK on the upper nmos, so the hold edge passes one fast device
XMNGD gstack CLKO VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
Cwire_hold hold VSS 2f
* wire estimate

* TRK driver behind a pass gate
* The pass gate stands in for the extra inverter of TRKB, so both sides of the hold edge leave together.
XMPP holdp VSS hold VDD sg13_lv_pmos w=12u l=0.13u ng=2
XMNP holdp VDD hold VSS sg13_lv_nmos w=6u l=0.13u
Cwire_holdp holdp VSS 1f
* wire estimate
XMPK TRK holdp VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8
XMNK TRK holdp VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
* about 400 fF of T/H drivers, dummies and bootstrap switches
* The rising edge opens the switches, so it is sized to finish within 0.1 ns at ss_hot.

* TRKB driver, two stages
XMPKS holdb hold VDD VDD sg13_lv_pmos w=4u l=0.13u
XMNKS holdb hold VSS VSS sg13_lv_nmos w=4u l=0.13u
Cwire_holdb holdb VSS 1f
* wire estimate
XMPKB TRKB holdb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMNKB TRKB holdb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 100 fF of bootstrap switches, strong pmos for the hold edge

.ends clock_driver
