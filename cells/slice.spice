* slice

.subckt slice INP INN REFP REFN CLKC Q QB VBN VDD VSS

* preamp pair one, INP against REFP
* 20 um2 per device for the offset budget, W/L of 80 for gm/Id near 15
XM1 PN INP S1 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XM2 PP REFP S1 VSS sg13_lv_nmos w=40u l=0.5u ng=4
* 100 uA tail
* Fingers of 5 um match the reference in preamp_bias. One 10 um finger carries about 12 % more.
XT1 S1 VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* preamp pair two, INN against REFN
XM3 PP INN S2 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XM4 PN REFN S2 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XT2 S2 VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* Miller neutralisation, a dummy on the opposite output
* The hold node floats while the preamp output still settles, and the drain overlap of XM1
* and XM3 carried a share of the previous sample back onto it. Each dummy has both ends on
* the output that moves the other way. Its 30 um are more than the 20 um whose overlap equals
* the input device's, because the drawn outputs settle slower at ss_hot; the held share then
* stays within 3 % at every corner and slightly negative at tt (front_end bench).
XNM1 PP INP PP VSS sg13_lv_nmos w=30u l=0.5u ng=3
XNM3 PN INN PN VSS sg13_lv_nmos w=30u l=0.5u ng=3

* preamp loads, 10 squares for a drop under 0.3 V at ss_hot
XRP VDD PP VSS rppd w=2u l=20u b=0
XRN VDD PN VSS rppd w=2u l=20u b=0

* local clock
* CLKB and CLKD keep weak edges. While the latch switches stay closed after the strobe the
* input pair still drives the latch as it starts to regenerate, which keeps the latch's own
* offset small. Stronger edges here raised the offset sigma at ss_hot to 3.9 mV.
XI1N CLKB CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u
XI1P CLKB CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u
XI2N CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P CLKD CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset pulse timing
* The pulse lasts about 0.43 ns at ss_hot, where the reset at code 1111 is about 0.75 ns, so
* the input stage keeps a gain window before the strobe at every code. XI3P and XI4N end it.
XI3N E1 CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P E1 CLKD VDD VDD sg13_lv_pmos w=2u l=0.13u
XI4N E2 E1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XI4P E2 E1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset pulse, low from CLKC falling until E2 falls
* PW discharges into CLKC itself through XPN2, so the reset starts with the clock edge
* and not two gates later. The weak XPP1 only holds PW high in evaluation.
XPN2 PW E2 CLKC VSS sg13_lv_nmos w=2u l=0.13u
XPP1 PW CLKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPP2 PW E2 VDD VDD sg13_lv_pmos w=2u l=0.13u

* strong reset beside the loads
* It pulls both latch nodes to VDD and shorts them for the pulse only, so the
* high-gain loads never have to recover a full-swing decision on their own.
XA1 XP PW VDD VDD sg13_lv_pmos w=2u l=0.13u
XA2 XM PW VDD VDD sg13_lv_pmos w=2u l=0.13u
XEQ XP PW XM VDD sg13_lv_pmos w=2u l=0.13u

* comparator input pair, 5.6 um2 each for about 2.3 mV of pair offset
* Larger devices would load the preamp beyond its 0.3 ns time constant.
XMC1 IM PP TAIL VSS sg13_lv_nmos w=14u l=0.4u ng=2
XMC2 IP PN TAIL VSS sg13_lv_nmos w=14u l=0.4u ng=2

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
.ends slice
