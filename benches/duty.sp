* comparator clock duty over the trim codes
.include $ROOT/cells/clock_gen.spice
.options chgtol=1e-13
.param code=0
.csparam vddv={vdd}

* supplies, clock generator apart for its power
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* bias
IB 0 ibias 50u
RB ibias 0 1meg
XB ibias vbn vbd vddb 0 preamp_bias

* sample clock, 500 MHz, 50 % at VDD/2, 30 ps edges from 50 ohm
VCLK clks 0 PULSE(0 {vdd} 0.5n 30p 30p 0.97n 2n)
RCLK clks clk 50

* trim code from one parameter
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

XCG clk trim0 trim1 trim2 trim3 vbd trk trkb clkc clkd vddc 0 clock_gen

* real loads: 31 slices on CLKC, the track-and-hold on TRK and TRKB
* Every slice sees the same input 10 mV above its threshold, so all 31 decide alike and one
* instance with m=31 is the same load as the bank at a thirty-first of the cost.
VINC inc 0 {vcm + 0.005}
VIND ind 0 {vcm - 0.005}
VREFC refc 0 {vcm}
XLOAD inc ind refc refc clkc q qb vbn vddb 0 slice m=31
CQ q 0 310f
CQB qb 0 62f
* encoder inputs and route of the 31 outputs, as in the bank
Cwire_clkc clkc 0 150f
* wire estimate across the array
VTHP thp 0 {vcm}
RTHP thp vinp 25
VTHN thn 0 {vcm}
RTHN thn vinn 25
XTH vinp vinn trk trkb hp hn vddb 0 track_hold
CHP hp 0 2.2p
CHN hn 0 2.2p
* 31 preamp gates on each hold node, as a linear estimate

* CLKD: one register clock pin and its wire
CCLKD clkd 0 20f

.control
save clkc trk xcg.xdcc.direct xcg.xdcc.delayed vddc#branch

* figures kept in the constant plot, filled inside the loop
let duty = vector(16)
let skew_ps = 0
let hold_to_strobe_ps = 0
let track_ps = 0
let power_mw = 0
let vh = 0.5*vddv

let k = 0
repeat 16
  alterparam code = $&k
  reset
  tran 20p 8.5n

  * soft comparator, linear over 20 % of VDD around VDD/2, so a stuck clock reads 0 or 1
  let xc = (v(clkc) - vh)/(0.2*vddv)
  let hc = 0.5 + 0.5*(abs(xc + 0.5) - abs(xc - 0.5))
  meas tran hc_avg avg hc from=2.5n to=8.5n
  let duty[k] = 100*hc_avg

  * timing and power at the nominal code, from time integrals so that a stuck clock gives a figure
  if k = 0
    let xt = (v(trk) - vh)/(0.2*vddv)
    let ht = 0.5 + 0.5*(abs(xt + 0.5) - abs(xt - 0.5))
    meas tran ht_avg avg ht from=2.5n to=8.5n
    let track_ps[0] = 2000*ht_avg

    * d: both NAND inputs rise between the falling CLK edge at 5.5 ns and 6.4 ns
    let xa = (v(xcg.xdcc.direct) - vh)/(0.2*vddv)
    let ha = 0.5 + 0.5*(abs(xa + 0.5) - abs(xa - 0.5))
    let xd = (v(xcg.xdcc.delayed) - vh)/(0.2*vddv)
    let hd = 0.5 + 0.5*(abs(xd + 0.5) - abs(xd - 0.5))
    let lead = ha - hd
    meas tran lead_int integ lead from=5.5n to=6.4n
    let skew_ps[0] = 1e12*lead_int

    * hold edge after 5.5 ns, strobe after the rising CLK edge at 6.5 ns
    meas tran trk_int integ ht from=5.5n to=6.2n
    let lc = 1 - hc
    meas tran low_int integ lc from=6.2n to=7.4n
    let hold_to_strobe_ps[0] = 1e12*((6.2e-9 + low_int) - (5.5e-9 + trk_int))

    meas tran i_avg avg vddc#branch from=2.5n to=8.5n
    let power_mw[0] = -1e3*vddv*i_avg
  end
  let k = k + 1
end

let span_pts = duty[15] - duty[0]
let nominal_pct = duty[0]
let reset_1111_ps = 20*(100 - duty[15])
let min_step_pts = duty[1] - duty[0]
let k = 1
repeat 14
  let step = duty[k+1] - duty[k]
  if step < min_step_pts
    let min_step_pts = step
  end
  let k = k + 1
end
print span_pts min_step_pts nominal_pct skew_ps reset_1111_ps hold_to_strobe_ps track_ps power_mw

let k = 0
repeat 16
  let dk = duty[k]
  if k < 10
    echo duty_0$&k = $&dk
  else
    echo duty_$&k = $&dk
  end
  let k = k + 1
end
.endc
.end
