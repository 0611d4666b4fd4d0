* drawn slice decision time

.include $ROOT/cells/ladder.spice
.include $ROOT/cells/preamp_bias.spice

.options method=gear reltol=1e-4
.param thr=0
.csparam half={vdd/2}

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

* input, steps 0.3 ns after each strobe while the T/H would track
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
XDUT HP HN T1 T31 CLKC Q QB VBN vdd 0 slice

* stand-in for the clock tree, kit inverter with the bank's edges
.include $ROOT/benches/clock_pin.spice

* encoder input and route, estimate
CQ Q 0 5f
CQB QB 0 5f

.ic v(Q)=0

.control
save CLKC Q T1 T31
op
let taps = v(T1) - v(T31)
set text = "$&taps"
alterparam thr = $text
reset
tran 5p 13.9n

* strobes 5 and 7, each after an opposite full-scale sample
meas tran t_rise trig v(CLKC) val=$&half rise=1 td=8.5n targ v(Q) val=$&half rise=1 td=8.5n
meas tran t_fall trig v(CLKC) val=$&half rise=1 td=12.5n targ v(Q) val=$&half fall=1 td=12.5n
let t_resolve_ps = max(t_rise, t_fall)*1e12
print t_resolve_ps
.endc
.end
