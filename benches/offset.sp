* comparator slice offset at trim codes 0000 and 1111
.include $ROOT/cells/clock_gen.spice
* Trapezoidal steps with a charge tolerance of 0.1 pC, as in the converter decks, took 2.9 s
* against 7.1 s with gear at reltol 1e-4 for one step of the search at tt.
* xmu=0.49 damps the trapezoidal rule slightly. With the plain rule single steps at ff_cold and
* 1.08 V stopped on "timestep too small" at the comparator's reset edges.
.options chgtol=1e-13 rshunt=1e12 xmu=0.49
.param pos=31 code=0
.csparam position={pos}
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

* sample clock, high at the operating point so that the T/H tracks the input there
* The hold edge falls at 0.1 ns and the strobe comes 1.47 to 1.65 ns into the run over the corners.
* The latch is read 0.45 ns after the latest strobe, as the sign of XP - XM, which regeneration
* only grows from the strobe on.
VCLK clks 0 pulse({vdd} 0 0.1n 30p 30p 0.97n 2n)
RCLK clks CLK 50

* clock generator at the code under test
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}
XCG CLK trim0 trim1 trim2 trim3 VBD TRK TRKB CLKC CLKD vdd 0 clock_gen
CCLKD CLKD 0 20f
Cwire_clkc CLKC 0 150f
* wire estimate across the array

* input through the track-and-hold, set by the search below
VIP vip 0 dc {vcm}
VIN vin 0 dc {vcm}
RIP vip INP 25
RIN vin INN 25
XTH INP INN TRK TRKB HP HN vdd 0 track_hold
CwireHP HP 0 100f
CwireHN HN 0 100f
* wire estimate across the array

* slice at position 31, taps T31 and T1
XSL HP HN T31 T1 CLKC Q QB VBN vdd 0 slice
CQ Q 0 5f
CQB QB 0 5f
* encoder input and route, estimate

* the other 30 slices on the hold nodes, CLKC and VBN
* One instance with m=30 loads them as the bank does. Its references sit on the middle
* tap's level through their own feed, because 60 gates on one tap would load it unlike the bank.
VREFC refc0 0 {(vrefp + vrefn)/2}
RREFC refc0 refc 10
XLOAD HP HN refc refc CLKC QL QBL VBN vdd 0 slice m=30
CQL QL 0 300f
CQBL QBL 0 60f

.control
save T31 T1 xsl.xp xsl.xm
op
let taps = v(T31) - v(T1)
set text = "$&taps"
setplot const
destroy all
let threshold = $text

* code 0000, bisection over 24 mV in 7 steps
* Each step reads the first decision. A second strobe on the same input would only repeat it,
* because a memory of the same sign can only reinforce it.
let low = threshold - 0.012
let high = threshold + 0.012
let steps = 7
let step = 0
while step < steps
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter VIP dc = plus
  alter VIN dc = minus
  tran 20p 2.1n 0 50p
  let last = v(xsl.xp)[length(v(xsl.xp)) - 1] - v(xsl.xm)[length(v(xsl.xm)) - 1]
  set text = "$&last"
  setplot const
  destroy all
  let decision = $text
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip_0000 = (low + high)/2

* code 1111, a few steps around the first trip point on the same draw
* A search that ends at either edge of its 4 mV window starts again over 24 mV.
alterparam code = 15
reset
let low = trip_0000 - 0.002
let high = trip_0000 + 0.002
let steps = 4
let widened = 0
let step = 0
while step < steps
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter VIP dc = plus
  alter VIN dc = minus
  tran 20p 2.1n 0 50p
  let last = v(xsl.xp)[length(v(xsl.xp)) - 1] - v(xsl.xm)[length(v(xsl.xm)) - 1]
  set text = "$&last"
  setplot const
  destroy all
  let decision = $text
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step = steps
    let at_edge = (low lt trip_0000 - 0.0019) or (high gt trip_0000 + 0.0019)
    if at_edge and (widened = 0)
      let widened = 1
      let low = threshold - 0.012
      let high = threshold + 0.012
      let steps = 7
      let step = 0
    end
  end
end
let trip_1111 = (low + high)/2

let offset_mv = (trip_0000 - threshold)*1000
let offset_1111_mv = (trip_1111 - threshold)*1000
let shift_mv = offset_1111_mv - offset_mv
print position offset_mv offset_1111_mv shift_mv widened
.endc
.end
