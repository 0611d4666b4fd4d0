* front end, share of the previous sample and threshold error at the strobe
.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/slice_bank.spice
.options chgtol=1e-13 rshunt=1e12
.param period=2n edge=30p step=0.3
.csparam half={vdd/2}
.csparam swing={2*step}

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

* sample clock, hold edges near 1.7 ns plus 2 ns steps
VCLK clks 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})
RCLK clks CLK 50
XCLOCK CLK 0 0 0 0 VBD TRK TRKB CLKC CLKD vdd 0 clock_gen

* input, +0.3 V and -0.3 V differential on alternate samples
* Each step lands in the middle of a hold, so the input is settled when tracking starts.
VINP inp 0 pulse({vcm - step/2} {vcm + step/2} 2.2n 20p 20p {period - 20p} {2*period})
VINN inn 0 pulse({vcm + step/2} {vcm - step/2} 2.2n 20p 20p {period - 20p} {2*period})
RINP inp VINP 25
RINN inn VINN 25

* track-and-hold with its real next stage
XTH VINP VINN TRK TRKB HP HN vdd 0 track_hold
XSLICES HP HN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31
+ CLKC Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ VBN vdd 0 slice_bank

* wire estimate, nets across the array
CwireHP HP 0 100f
CwireHN HN 0 100f
CwireCLKC CLKC 0 150f
CwireCLKD CLKD 0 20f

.tran 10p 12.4n 0 20p

.control
save HP HN CLKC TRK R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31
run

* held value just before the strobes after the holds near 7.7 ns and 9.7 ns
* A held sample is h = x + k (x_previous - x), with x_previous - x = -2 x here.
meas tran strobe_a when v(CLKC)=$&half rise=1 td=7.8n
meas tran strobe_b when v(CLKC)=$&half rise=1 td=9.8n
let before_a = strobe_a - 20p
let before_b = strobe_b - 20p
let held = v(HP) - v(HN)
meas tran held_a find held at=before_a
meas tran held_b find held at=before_b
let share_a = 100*(held_a - swing/2)/(-swing)
let share_b = 100*(held_b + swing/2)/swing
let share_pct = max(abs(share_a), abs(share_b))

* tracking phase before the hold near 9.7 ns, at VDD/2 of TRK
meas tran track_on when v(TRK)=$&half rise=1 td=8.2n
meas tran track_off when v(TRK)=$&half fall=1 td=8.2n
let track_ps = (track_off - track_on)*1e12

* differential thresholds t(k) - t(32 - k) just before the same strobes, against DC
* The first point is the operating point the transient starts from, and the taps there are
* the divider's, since the preamplifier gates draw no DC current.
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mirror = 32 - $k
  set mirror = "$&mirror"
  let threshold = v(R$k) - v(R$mirror)
  meas tran threshold_a find threshold at=before_a
  meas tran threshold_b find threshold at=before_b
  let gap = max(abs(threshold_a - threshold[0]), abs(threshold_b - threshold[0]))
  if gap > worst
    let worst = gap
  end
end
let threshold_error_mv = 1000*worst
let end_threshold_mv = 1000*(v(R31)[0] - v(R1)[0])

print share_a share_b share_pct track_ps threshold_error_mv end_threshold_mv
.endc
.end
