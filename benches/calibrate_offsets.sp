* offsets of the 31 slices, bisected together
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/clock_gen.spice
$CONDITION
* A relative tolerance of 1e-3 found the same 31 trip points as 1e-4 on one mismatch draw at tt,
* in about half the time.
.options method=gear reltol=1e-3 rshunt=1e12
.csparam half={vdd/2}
.csparam common={vcm}

VDD vdd 0 {vdd}

* bias and references
IB 0 ibias 50u
RB ibias 0 1meg
XBIAS ibias VBN VBD vdd 0 preamp_bias
VRP vrp 0 {vrefp}
VRN vrn 0 {vrefn}
RRP vrp VREFP 10
RRN vrn VREFN 10
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 0 ladder

* sample clock and the clock generator at code 0000
* The trim moves only timing, so the code does not matter here.
VCLK clks 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
RCLK clks CLK 50
XCG CLK 0 0 0 0 VBD TRK TRKB CLKC CLKD vdd 0 clock_gen
CTRK TRK 0 400f
CTRKB TRKB 0 100f
CCLKD CLKD 0 20f
Cwire_clkc CLKC 0 150f

* 31 slices, each with its own input on its own hold capacitors
$SLICES

$START

.control
$SEARCH
.endc
.end
