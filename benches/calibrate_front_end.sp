* front end held values on full-scale steps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/clock_gen.spice
$CONDITION
.options chgtol=1e-13 rshunt=1e12
.param period=2n edge=30p
.csparam half={vdd/2}

VDD vdd 0 {vdd}

* bias and references
IBIAS 0 ibias 50u
RBIAS ibias 0 1meg
XBIAS ibias VBN VBD vdd 0 preamp_bias
VREFP refp 0 {vrefp}
RREFP refp VREFP 10
VREFN refn 0 {vrefn}
RREFN refn VREFN 10
XLADDER VREFP VREFN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 0 ladder

* sample clock, hold edges at 1.5 ns plus 2 ns steps, clock generator at code 0000
VCLK clks 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})
RCLK clks CLK 50
XCLOCK CLK 0 0 0 0 VBD TRK TRKB CLKC CLKD vdd 0 clock_gen

* differential steps through the source impedance
* Sample n is held at 1.5 ns plus 2n ns. Its input is set at 2n ns, in the middle of the hold
* before, so it has settled when tracking starts.
VINP inp 0 pwl($PATTERN_P)
VINN inn 0 pwl($PATTERN_N)
RINP inp VINP 25
RINN inn VINN 25

* track-and-hold with its next stage
* One slice with m=31 carries the gates and Miller capacitance of the bank at a thirty-first of
* its cost. Its decisions are all alike, so the kickback that half the bank would cancel is
* not in the fit. The front_end bench keeps the real bank for the held share's row.
XTH VINP VINN TRK TRKB HP HN vdd 0 track_hold
XLOAD HP HN R16 R16 CLKC QLOAD QBLOAD VBN vdd 0 slice m=31
CQL QLOAD 0 310f
CQBL QBLOAD 0 62f

* wire estimate, nets across the array
CwireHP HP 0 100f
CwireHN HN 0 100f
CwireCLKC CLKC 0 150f
CwireCLKD CLKD 0 20f

.tran 10p 29.4n 0 20p

.control
save HP HN CLKC
run

* held value 20 ps before the strobe of each sample from the third on
let held = v(HP) - v(HN)
meas tran strobe_2 when v(CLKC)=$&half rise=1 td=5.8n
let before_2 = strobe_2 - 20e-12
meas tran held_2 find held at=$&before_2
meas tran strobe_3 when v(CLKC)=$&half rise=1 td=7.8n
let before_3 = strobe_3 - 20e-12
meas tran held_3 find held at=$&before_3
meas tran strobe_4 when v(CLKC)=$&half rise=1 td=9.8n
let before_4 = strobe_4 - 20e-12
meas tran held_4 find held at=$&before_4
meas tran strobe_5 when v(CLKC)=$&half rise=1 td=11.8n
let before_5 = strobe_5 - 20e-12
meas tran held_5 find held at=$&before_5
meas tran strobe_6 when v(CLKC)=$&half rise=1 td=13.8n
let before_6 = strobe_6 - 20e-12
meas tran held_6 find held at=$&before_6
meas tran strobe_7 when v(CLKC)=$&half rise=1 td=15.8n
let before_7 = strobe_7 - 20e-12
meas tran held_7 find held at=$&before_7
meas tran strobe_8 when v(CLKC)=$&half rise=1 td=17.8n
let before_8 = strobe_8 - 20e-12
meas tran held_8 find held at=$&before_8
meas tran strobe_9 when v(CLKC)=$&half rise=1 td=19.8n
let before_9 = strobe_9 - 20e-12
meas tran held_9 find held at=$&before_9
meas tran strobe_10 when v(CLKC)=$&half rise=1 td=21.8n
let before_10 = strobe_10 - 20e-12
meas tran held_10 find held at=$&before_10
meas tran strobe_11 when v(CLKC)=$&half rise=1 td=23.8n
let before_11 = strobe_11 - 20e-12
meas tran held_11 find held at=$&before_11
meas tran strobe_12 when v(CLKC)=$&half rise=1 td=25.8n
let before_12 = strobe_12 - 20e-12
meas tran held_12 find held at=$&before_12
meas tran strobe_13 when v(CLKC)=$&half rise=1 td=27.8n
let before_13 = strobe_13 - 20e-12
meas tran held_13 find held at=$&before_13
print held_2 held_3 held_4 held_5 held_6 held_7 held_8 held_9 held_10 held_11 held_12 held_13
.endc
.end
