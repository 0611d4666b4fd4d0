* comparator slice memory at the longest trim code
.include $ROOT/cells/clock_gen.spice
* The operating point of the clock generator with its loads diverged at ss_cold. A 1 Tohm
* shunt on every node gives the floating ones a DC path and draws 1 pA a volt.
.options method=gear reltol=1e-4 rshunt=1e12
.param pos=1 thr=0
.csparam half={vdd/2}
.csparam position={pos}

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

* input, steps about 0.3 ns after each strobe at the slow corners while the T/H would track
* full scale each side, then 12.5 mV above the threshold, full scale, 12.5 mV below
* thr is set below from the tap voltages, so the 10 ohm feeds do not move the step.
.param xa=0.2 xb=-0.2 xu={(thr+0.0125)/2} xd={(thr-0.0125)/2}
VIP vip 0 pwl(0 {vcm+xa} 1.3n {vcm+xa} 1.4n {vcm+xb} 3.3n {vcm+xb} 3.4n {vcm+xa} 5.3n {vcm+xa} 5.4n {vcm+xb}
+ 7.3n {vcm+xb} 7.4n {vcm+xu} 9.3n {vcm+xu} 9.4n {vcm+xa} 11.3n {vcm+xa} 11.4n {vcm+xd})
VIN vin 0 pwl(0 {vcm-xa} 1.3n {vcm-xa} 1.4n {vcm-xb} 3.3n {vcm-xb} 3.4n {vcm-xa} 5.3n {vcm-xa} 5.4n {vcm-xb}
+ 7.3n {vcm-xb} 7.4n {vcm-xu} 9.3n {vcm-xu} 9.4n {vcm-xa} 11.3n {vcm-xa} 11.4n {vcm-xd})
RIP vip HP 25
RIN vin HN 25
* hold capacitors with the other 30 preamp gates, a stand-in for the track-and-hold
CHP HP 0 2.5p
CHN HN 0 2.5p

* slice at position 1, taps T1 and T31
XSL HP HN T1 T31 CLKC Q QB VBN vdd 0 slice

* encoder input and route, estimate
CQ Q 0 5f
CQB QB 0 5f

* sample clock, 500 MHz, 50 % at VDD/2, 30 ps edges from 50 ohm
* Rising edges at 0.5 ns plus 2 ns steps put the strobes between 0.75 ns and 1.1 ns over the corners.
VCLK clks 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
RCLK clks CLK 50

* clock generator at code 1111, the shortest reset
XCG CLK vdd vdd vdd vdd VBD TRK TRKB CLKC CLKD vdd 0 clock_gen

* the other 30 slices on CLKC
* They see one input 10 mV above their threshold, so all decide alike and one instance with
* m=30 loads CLKC as they do. Their tails draw from VBN as the bank's do.
VINC inc 0 {vcm + 0.005}
VIND ind 0 {vcm - 0.005}
VREFC refc 0 {vcm}
XLOAD inc ind refc refc CLKC qload qbload VBN vdd 0 slice m=30
CQL qload 0 300f
CQBL qbload 0 60f
* encoder inputs and route of the 30 outputs, as in the bank
Cwire_clkc CLKC 0 150f
* wire estimate across the array

* track phases and register clock, estimates
* The T/H is a stand-in here, so TRK and TRKB carry only the gate loads of its switches.
CTRK TRK 0 400f
CTRKB TRKB 0 100f
CCLKD CLKD 0 20f

.ic v(Q)=0

.control
save CLKC Q T1 T31
op
let taps = v(T1) - v(T31)
set text = "$&taps"
alterparam thr = $text
reset
tran 5p 14.6n

* stored decision: Q high in the reset after strobe 1, Q low in the reset after strobe 2
* The windows are cut by CLKC itself, because the strobes move by 0.3 ns over the corners.
let clock_low = v(CLKC) lt half
let window_high = (time gt 1.6e-9) and (time lt 3.2e-9) and clock_low
let window_low = (time gt 3.6e-9) and (time lt 5.2e-9) and clock_low
let q_high_min = vecmin(v(Q) + 10*(1 - window_high))
let q_low_max = vecmax(v(Q) - 10*(1 - window_low))
let hold_disturb_mv = max(2*half - q_high_min, q_low_max)*1e3

* test decisions after strobes 5 and 7
* Q is read 1.4 ns or more after each strobe and before the next one at every corner.
* The SR latch holds through the reset, so this is the decision at the end of the evaluation.
meas tran q_above find v(Q) at=10.5n
meas tran q_below find v(Q) at=14.5n
let wrong_above = q_above lt half
let wrong_below = q_below gt half
let wrong_decisions = wrong_above + wrong_below

* reset before strobe 7, CLKC low time from a soft comparator so that it always reads
let soft = (v(CLKC) - half)/(0.4*half)
let low_share = 0.5 - 0.5*(abs(soft + 0.5) - abs(soft - 0.5))
meas tran low_integral integ low_share from=11.5n to=13.6n
let reset_ps = low_integral*1e12

print position hold_disturb_mv wrong_decisions reset_ps

* resolve times exist only where the decision is right
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(CLKC) val=$&half rise=1 td=8.5n targ v(Q) val=$&half rise=1 td=8.5n
meas tran t_fall trig v(CLKC) val=$&half rise=1 td=12.5n targ v(Q) val=$&half fall=1 td=12.5n
let resolved = (wrong_decisions eq 0) and (t_rise gt 0) and (t_fall gt 0)
if resolved
  let t_resolve_1111_ps = max(t_rise, t_fall)*1e12
  print t_resolve_1111_ps
else
  echo "no resolve time: a test decision is wrong or Q did not cross"
end
.endc
.end
