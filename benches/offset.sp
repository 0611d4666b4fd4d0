* comparator slice offset

.options method=gear reltol=1e-4
.param pos=31
.csparam position={pos}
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

* input, set by the search below
VIP vip 0 dc {vcm}
VIN vin 0 dc {vcm}
RIP vip HP 25
RIN vin HN 25
* hold capacitors with the other 30 preamp gates, a stand-in for the track-and-hold
CHP HP 0 2.5p
CHN HN 0 2.5p

* slice at position 31, taps T31 and T1
XSL HP HN T31 T1 CLKC Q QB VBN vdd 0 slice

* stand-in for the clock tree, kit inverter with the bank's edges
.include $ROOT/benches/clock_pin.spice

* encoder input and route, estimate
CQ Q 0 5f
CQB QB 0 5f

.ic v(Q)=0

.control
save Q T31 T1
op
let taps = v(T31) - v(T1)
set text = "$&taps"
setplot const
destroy all
let threshold = $text

* bisection on the differential input, 10 steps over 40 mV
* Each step reads Q after the second strobe, so the decision has been through one reset.
let low = threshold - 0.02
let high = threshold + 0.02
let step = 0
while step < 10
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter VIP dc = plus
  alter VIN dc = minus
  tran 20p 3.9n
  let last = v(Q)[length(v(Q)) - 1]
  set text = "$&last"
  setplot const
  destroy all
  let decision = $text
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = ((low + high)/2 - threshold)*1000
print position offset_mv
.endc
.end
