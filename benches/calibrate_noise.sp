* preamp noise of the middle slice in reset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$CONDITION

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

* differential input of 1 V in ac, at the threshold in DC
VIP vip 0 dc {vcm} ac 0.5
VIN vin 0 dc {vcm} ac 0.5 180
RIP vip HP 25
RIN vin HN 25
CHP HP 0 2.5p
CHN HN 0 2.5p

* CLKC low holds the comparator in reset, where its input stage is linear
XSL HP HN T16 T16 CLKC Q QB VBN vdd 0 slice
VCK CLKC 0 0

.control
ac lin 1 1meg 1meg
let preamp_gain = abs(v(xsl.pp) - v(xsl.pn))
print preamp_gain
noise v(xsl.pp, xsl.pn) VIP dec 20 100k 20g
setplot noise2
print onoise_total
.endc
.end
