* decision timing and memory of the middle slice at one trim code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/clock_gen.spice
$CONDITION
.options method=gear reltol=1e-4 rshunt=1e12
.param code=$CODE
.param scale=1 center=0
.param full=0.4 small=0.0125 large=0.025 tiny=0.004
.csparam half={vdd/2}
.csparam vddv={vdd}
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

* input around the slice's own trip point
* VIPD and VIND carry the trip point, found first with the pattern off. The pattern then
* gives strobe m, near 0.9 ns plus 2m ns, its input from 2m - 0.6 ns.
*   strobe 0  full scale low         strobe 5  small low after low
*   strobe 1  small high after low   strobe 6  full scale high
*   strobe 2  full scale high        strobe 7  large low after high
*   strobe 3  small low after high   strobe 8  full scale low
*   strobe 4  full scale low         strobe 9  tiny low after low
VIPD vipd 0 dc {vcm}
VIND vind 0 dc {vcm}
VIPP vip vipd pwl(0 {-scale*full/2} 1.4n {-scale*full/2} 1.5n {scale*small/2} 3.4n {scale*small/2}
+ 3.5n {scale*full/2} 5.4n {scale*full/2} 5.5n {-scale*small/2} 7.4n {-scale*small/2}
+ 7.5n {-scale*full/2} 9.4n {-scale*full/2} 9.5n {-scale*small/2} 11.4n {-scale*small/2}
+ 11.5n {scale*full/2} 13.4n {scale*full/2} 13.5n {-scale*large/2} 15.4n {-scale*large/2}
+ 15.5n {-scale*full/2} 17.4n {-scale*full/2} 17.5n {-scale*tiny/2})
VINP vin vind pwl(0 {scale*full/2} 1.4n {scale*full/2} 1.5n {-scale*small/2} 3.4n {-scale*small/2}
+ 3.5n {-scale*full/2} 5.4n {-scale*full/2} 5.5n {scale*small/2} 7.4n {scale*small/2}
+ 7.5n {scale*full/2} 9.4n {scale*full/2} 9.5n {scale*small/2} 11.4n {scale*small/2}
+ 11.5n {-scale*full/2} 13.4n {-scale*full/2} 13.5n {scale*large/2} 15.4n {scale*large/2}
+ 15.5n {scale*full/2} 17.4n {scale*full/2} 17.5n {scale*tiny/2})
RIP vip HP 25
RIN vin HN 25
CHP HP 0 2.5p
CHN HN 0 2.5p

* middle slice, threshold zero
XSL HP HN T16 T16 CLKC Q QB VBN vdd 0 slice
CQ Q 0 5f
CQB QB 0 5f

* sample clock and the clock generator at the code
VCLK clks 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
RCLK clks CLK 50
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}
XCG CLK trim0 trim1 trim2 trim3 VBD TRK TRKB CLKC CLKD vdd 0 clock_gen

* the other 30 slices on CLKC, deciding alike
VINC inc 0 {vcm + 0.005}
VINC2 ind 0 {vcm - 0.005}
VREFC refc 0 {vcm}
XLOAD inc ind refc refc CLKC qload qbload VBN vdd 0 slice m=30
CQL qload 0 300f
CQBL qbload 0 60f
Cwire_clkc CLKC 0 150f
CTRK TRK 0 400f
CTRKB TRKB 0 100f
CCLKD CLKD 0 20f

.ic v(Q)=0

.control
save CLKC Q xsl.xp xsl.xm

* trip point, 6 steps over 24 mV with the pattern off, read after the first strobe
alterparam scale = 0
reset
let low = -0.012
let high = 0.012
repeat 6
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter VIPD dc = plus
  alter VIND dc = minus
  tran 20p 2.0n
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
end
let trip = (low + high)/2

alterparam scale = 1
reset
let plus = common + trip/2
let minus = common - trip/2
alter VIPD dc = plus
alter VIND dc = minus
tran 5p 20.4n

* latch decision, strobe to a latch difference of VDD/2
let split = v(xsl.xp) - v(xsl.xm)
let spread = abs(split)
meas tran strobe_1 when v(CLKC)=$&half rise=1 td=2.2n
meas tran strobe_3 when v(CLKC)=$&half rise=1 td=6.2n
meas tran strobe_5 when v(CLKC)=$&half rise=1 td=10.2n
meas tran strobe_7 when v(CLKC)=$&half rise=1 td=14.2n
meas tran strobe_9 when v(CLKC)=$&half rise=1 td=18.2n
meas tran latch_1 when spread=$&half rise=1 td=$&strobe_1
meas tran latch_3 when spread=$&half rise=1 td=$&strobe_3
meas tran latch_5 when spread=$&half rise=1 td=$&strobe_5
meas tran latch_7 when spread=$&half rise=1 td=$&strobe_7
meas tran latch_9 when spread=$&half rise=1 td=$&strobe_9
let after_1 = latch_1 + 50e-12
let after_3 = latch_3 + 50e-12
let after_5 = latch_5 + 50e-12
let after_7 = latch_7 + 50e-12
let after_9 = latch_9 + 50e-12
meas tran side_1 find split at=$&after_1
meas tran side_3 find split at=$&after_3
meas tran side_5 find split at=$&after_5
meas tran side_7 find split at=$&after_7
meas tran side_9 find split at=$&after_9

* SR output after the two decisions that move it
meas tran q_1 when v(Q)=$&half rise=1 td=$&strobe_1
meas tran q_3 when v(Q)=$&half fall=1 td=$&strobe_3

* duty cycle of CLKC over nine periods, from a soft comparator
let xc = (v(CLKC) - half)/(0.2*vddv)
let hc = 0.5 + 0.5*(abs(xc + 0.5) - abs(xc - 0.5))
meas tran high_share avg hc from=2n to=20n

let t_latch_1 = latch_1 - strobe_1
let t_latch_3 = latch_3 - strobe_3
let t_latch_5 = latch_5 - strobe_5
let t_latch_7 = latch_7 - strobe_7
let t_latch_9 = latch_9 - strobe_9
let t_q_1 = q_1 - strobe_1
let t_q_3 = q_3 - strobe_3
print trip t_latch_1 t_latch_3 t_latch_5 t_latch_7 t_latch_9 side_1 side_3 side_5 side_7 side_9
print t_q_1 t_q_3 high_share
.endc
.end
