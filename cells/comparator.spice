* comparator

.subckt comparator INP INN CLKC Q QB VDD VSS

* local clock, minimum inverters to keep the CLKC pin light
XI1N CLKB CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P CLKB CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2N CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P CLKD CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset pulse timing
* The weak pull-up of XI3P sets how long the strong reset stays on, about 0.22 ns at tt
* and 0.36 ns at ss_hot.
XI3N E1 CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P E1 CLKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI4N E2 E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4P E2 E1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset pulse, low from CLKB rising until E2 falls
XPN1 PW CLKB PG VSS sg13_lv_nmos w=1u l=0.13u
XPN2 PG E2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP1 PW CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPP2 PW E2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* strong reset beside the loads
* It pulls both latch nodes to VDD and shorts them for the pulse only, so the
* high-gain loads never have to recover a full-swing decision on their own.
XA1 XP PW VDD VDD sg13_lv_pmos w=2u l=0.13u
XA2 XM PW VDD VDD sg13_lv_pmos w=2u l=0.13u
XEQ XP PW XM VDD sg13_lv_pmos w=2u l=0.13u

* input pair, 5.6 um2 each for about 2.3 mV of pair offset
* Larger devices would load the preamp beyond its 0.3 ns time constant.
XM1 IM INP TAIL VSS sg13_lv_nmos w=14u l=0.4u ng=2
XM2 IP INN TAIL VSS sg13_lv_nmos w=14u l=0.4u ng=2

* tail, about 80 uA at tt, on from the end of the pulse until the strobe
* The resistor sets the current and halves its spread over corners against a switch alone.
XRT TAIL TS VSS rppd w=1u l=22u b=0
XM0 TS E1 TE VSS sg13_lv_nmos w=2u l=0.13u
XM00 TE CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u

* gain-setting loads, 43 squares for a reset gain of 4 at ss_hot
XRL1 VDD IP VSS rppd w=2u l=86u b=0
XRL2 VDD IM VSS rppd w=2u l=86u b=0

* latch switches, closed in reset
* The pair is cut off from the latch in evaluation, because a latch node that falls
* below the input common mode would otherwise reach the other node through TAIL.
* The loads sit on the pair side, so these switches carry no standing current.
XW1 XM CLKD IM VDD sg13_lv_pmos w=3u l=0.13u
XW2 XP CLKD IP VDD sg13_lv_pmos w=3u l=0.13u

* latch, L of 0.3 um for matching
XN1 XP XM LT VSS sg13_lv_nmos w=3u l=0.3u
XN2 XM XP LT VSS sg13_lv_nmos w=3u l=0.3u
XN0 LT CLKC VSS VSS sg13_lv_nmos w=3u l=0.13u
XP1 XP XM VDD VDD sg13_lv_pmos w=1.5u l=0.3u
XP2 XM XP VDD VDD sg13_lv_pmos w=1.5u l=0.3u

* SR inputs, threshold below the reset level of XP and XM
XS1N NM XM VSS VSS sg13_lv_nmos w=1u l=0.13u
XS1P NM XM VDD VDD sg13_lv_pmos w=2u l=0.13u
XS2N NP XP VSS VSS sg13_lv_nmos w=1u l=0.13u
XS2P NP XP VDD VDD sg13_lv_pmos w=2u l=0.13u

* set and reset, gated by CLKC
* In reset the pair can pull a latch node near the NAND threshold, so SB and RB
* are held high while CLKC is low and the SR latch keeps the last decision.
XG1N1 SB NM G1 VSS sg13_lv_nmos w=2u l=0.13u
XG1N2 G1 CLKC VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XG1P1 SB CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XG1P2 SB NM VDD VDD sg13_lv_pmos w=1u l=0.13u
XG2N1 RB NP G2 VSS sg13_lv_nmos w=2u l=0.13u
XG2N2 G2 CLKC VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XG2P1 RB CLKC VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XG2P2 RB NP VDD VDD sg13_lv_pmos w=1u l=0.13u

* NAND SR latch, late inputs next to the outputs
XQN1 Q QB H1 VSS sg13_lv_nmos w=2u l=0.13u
XQN2 H1 SB VSS VSS sg13_lv_nmos w=2u l=0.13u
XQP1 Q SB VDD VDD sg13_lv_pmos w=2u l=0.13u
XQP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XRN1 QB Q H2 VSS sg13_lv_nmos w=2u l=0.13u
XRN2 H2 RB VSS VSS sg13_lv_nmos w=2u l=0.13u
XRP1 QB RB VDD VDD sg13_lv_pmos w=2u l=0.13u
XRP2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u

* wire estimate
Cwire1 XP VSS 2f
Cwire2 XM VSS 2f
Cwire3 IP VSS 2f
Cwire4 IM VSS 2f
Cwire5 CLKD VSS 2f
Cwire6 PW VSS 2f
.ends comparator
