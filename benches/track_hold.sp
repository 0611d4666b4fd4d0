* track_hold bench
.include $ROOT/cells/clock_gen.spice

.param tracking=1 clocked=0 per=4n trkw=2.6n
* -1 dBFS, 0.4 V differential peak at full scale
.param amp={0.2*pow(10, -1/20)}
.param fin=238.28125meg
.options method=gear reltol=1e-4

* supplies
VDDTH vddth 0 {vdd}
VDDA vdda 0 {vdd}
* The pair drains sit at a fixed 0.9 V, so their gate-drain capacitance carries no Miller gain.
VDRAIN drain0 0 0.9
RDRAIN drain0 drain 1
CDRAIN drain 0 20p

* bias and ladder for the preamp gates
IBIAS 0 ibias 50u
RBIAS ibias 0 1meg
XBIAS ibias vbn vbd vdda 0 preamp_bias
VREFP refp0 0 {vrefp}
VREFN refn0 0 {vrefn}
RREFP refp0 refp 10
RREFN refn0 refn 10
XLADDER refp refn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 0 ladder

* track clock of the tracking run
* 100 ohm and 40 ps edges stand in for the clock_gen output stage, with a long track phase.
VTRK trk0 0 PULSE(0 {vdd} {1.4n-20p} 40p 40p {trkw-40p} {per})
VTRKB trkb0 0 PULSE({vdd} 0 {1.4n-20p} 40p 40p {trkw-40p} {per})
RTRK trk0 trk 100
RTRKB trkb0 trkb 100

* track clock of the clocked run, clock_gen at code 0000 with its real drivers
* The run switches from one source to the other by the series resistors. The 0 V sources
* read the current into the T/H clock pins. CLK falls 0.1 to 0.2 ns before each hold edge
* at 2 ns plus steps of T.
VCLK clks 0 PULSE(0 {vdd} 0.88n 30p 30p 0.97n 2n)
RCLK clks clk 50
XCLOCK clk 0 0 0 0 vbd trkg trkbg clkc clkd vdda 0 clock_gen
CCLKC clkc 0 0.6p
* 31 comparator clock pins and the wire, as a lumped load
CCLKD clkd 0 20f
VTRKM trkg trkm 0
RSEL trkm trk 1e12
VTRKBM trkbg trkbm 0
RSELB trkbm trkb 1e12

* positive input
* tracking run: DC levels, each with a 10 mV step 1.3 ns into its second track phase
* clocked run: DC levels, a full-scale step at the start of tracking, then the tone
VCMP inp0 0 {vcm}
VLEVP1 inp1 inp0 PWL(0 {-0.2*tracking} 8.5n {-0.2*tracking} 8.505n {-0.1*tracking} 16.5n {-0.1*tracking} 16.505n 0 24.5n 0 24.505n {0.1*tracking} 32.5n {0.1*tracking} 32.505n {0.2*tracking})
VSTEPP inp2 inp1 PWL(0 0 6.7n 0 6.705n {0.01*tracking} 8.5n {0.01*tracking} 8.505n 0 14.7n 0 14.705n {0.01*tracking} 16.5n {0.01*tracking} 16.505n 0 22.7n 0 22.705n {0.01*tracking} 24.5n {0.01*tracking} 24.505n 0 30.7n 0 30.705n {0.01*tracking} 32.5n {0.01*tracking} 32.505n 0 38.7n 0 38.705n {0.01*tracking})
VLEVP2 inp3 inp2 PWL(0 {-0.2*clocked} 7.35n {-0.2*clocked} 7.355n 0 13.35n 0 13.355n {0.2*clocked} 19.35n {0.2*clocked} 19.355n {-0.2*clocked} 25.35n {-0.2*clocked} 25.355n 0)
VTONEP inp4 inp3 SIN(0 {amp*clocked} {fin} 25.355n)
RSP inp4 VINP 25

* negative input, mirrored
VCMN inn0 0 {vcm}
VLEVN1 inn1 inn0 PWL(0 {0.2*tracking} 8.5n {0.2*tracking} 8.505n {0.1*tracking} 16.5n {0.1*tracking} 16.505n 0 24.5n 0 24.505n {-0.1*tracking} 32.5n {-0.1*tracking} 32.505n {-0.2*tracking})
VSTEPN inn2 inn1 PWL(0 0 6.7n 0 6.705n {-0.01*tracking} 8.5n {-0.01*tracking} 8.505n 0 14.7n 0 14.705n {-0.01*tracking} 16.5n {-0.01*tracking} 16.505n 0 22.7n 0 22.705n {-0.01*tracking} 24.5n {-0.01*tracking} 24.505n 0 30.7n 0 30.705n {-0.01*tracking} 32.5n {-0.01*tracking} 32.505n 0 38.7n 0 38.705n {-0.01*tracking})
VLEVN2 inn3 inn2 PWL(0 {0.2*clocked} 7.35n {0.2*clocked} 7.355n 0 13.35n 0 13.355n {-0.2*clocked} 19.35n {-0.2*clocked} 19.355n {0.2*clocked} 25.35n {0.2*clocked} 25.355n 0)
VTONEN inn4 inn3 SIN(0 {-amp*clocked} {fin} 25.355n)
RSN inn4 VINN 25

XDUT VINP VINN trk trkb HP HN vddth 0 track_hold

* next stage, the 31 preamps on each hold node
* Each pair compares its hold node with its own ladder tap, at 100 uA from a VBN tail, as in the
* slice, with the slice's Miller dummy on the same fixed drain.
XGATESP HP drain vbn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 0 preamp_gates
XGATESN HN drain vbn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 0 preamp_gates

.subckt preamp_gates IN DRAIN VBN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
XA1 DRAIN IN S1 VSS sg13_lv_nmos w=40u l=0.5u
XN1 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB1 DRAIN T1 S1 VSS sg13_lv_nmos w=40u l=0.5u
XT1 S1 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA2 DRAIN IN S2 VSS sg13_lv_nmos w=40u l=0.5u
XN2 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB2 DRAIN T2 S2 VSS sg13_lv_nmos w=40u l=0.5u
XT2 S2 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA3 DRAIN IN S3 VSS sg13_lv_nmos w=40u l=0.5u
XN3 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB3 DRAIN T3 S3 VSS sg13_lv_nmos w=40u l=0.5u
XT3 S3 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA4 DRAIN IN S4 VSS sg13_lv_nmos w=40u l=0.5u
XN4 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB4 DRAIN T4 S4 VSS sg13_lv_nmos w=40u l=0.5u
XT4 S4 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA5 DRAIN IN S5 VSS sg13_lv_nmos w=40u l=0.5u
XN5 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB5 DRAIN T5 S5 VSS sg13_lv_nmos w=40u l=0.5u
XT5 S5 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA6 DRAIN IN S6 VSS sg13_lv_nmos w=40u l=0.5u
XN6 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB6 DRAIN T6 S6 VSS sg13_lv_nmos w=40u l=0.5u
XT6 S6 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA7 DRAIN IN S7 VSS sg13_lv_nmos w=40u l=0.5u
XN7 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB7 DRAIN T7 S7 VSS sg13_lv_nmos w=40u l=0.5u
XT7 S7 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA8 DRAIN IN S8 VSS sg13_lv_nmos w=40u l=0.5u
XN8 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB8 DRAIN T8 S8 VSS sg13_lv_nmos w=40u l=0.5u
XT8 S8 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA9 DRAIN IN S9 VSS sg13_lv_nmos w=40u l=0.5u
XN9 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB9 DRAIN T9 S9 VSS sg13_lv_nmos w=40u l=0.5u
XT9 S9 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA10 DRAIN IN S10 VSS sg13_lv_nmos w=40u l=0.5u
XN10 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB10 DRAIN T10 S10 VSS sg13_lv_nmos w=40u l=0.5u
XT10 S10 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA11 DRAIN IN S11 VSS sg13_lv_nmos w=40u l=0.5u
XN11 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB11 DRAIN T11 S11 VSS sg13_lv_nmos w=40u l=0.5u
XT11 S11 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA12 DRAIN IN S12 VSS sg13_lv_nmos w=40u l=0.5u
XN12 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB12 DRAIN T12 S12 VSS sg13_lv_nmos w=40u l=0.5u
XT12 S12 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA13 DRAIN IN S13 VSS sg13_lv_nmos w=40u l=0.5u
XN13 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB13 DRAIN T13 S13 VSS sg13_lv_nmos w=40u l=0.5u
XT13 S13 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA14 DRAIN IN S14 VSS sg13_lv_nmos w=40u l=0.5u
XN14 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB14 DRAIN T14 S14 VSS sg13_lv_nmos w=40u l=0.5u
XT14 S14 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA15 DRAIN IN S15 VSS sg13_lv_nmos w=40u l=0.5u
XN15 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB15 DRAIN T15 S15 VSS sg13_lv_nmos w=40u l=0.5u
XT15 S15 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA16 DRAIN IN S16 VSS sg13_lv_nmos w=40u l=0.5u
XN16 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB16 DRAIN T16 S16 VSS sg13_lv_nmos w=40u l=0.5u
XT16 S16 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA17 DRAIN IN S17 VSS sg13_lv_nmos w=40u l=0.5u
XN17 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB17 DRAIN T17 S17 VSS sg13_lv_nmos w=40u l=0.5u
XT17 S17 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA18 DRAIN IN S18 VSS sg13_lv_nmos w=40u l=0.5u
XN18 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB18 DRAIN T18 S18 VSS sg13_lv_nmos w=40u l=0.5u
XT18 S18 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA19 DRAIN IN S19 VSS sg13_lv_nmos w=40u l=0.5u
XN19 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB19 DRAIN T19 S19 VSS sg13_lv_nmos w=40u l=0.5u
XT19 S19 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA20 DRAIN IN S20 VSS sg13_lv_nmos w=40u l=0.5u
XN20 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB20 DRAIN T20 S20 VSS sg13_lv_nmos w=40u l=0.5u
XT20 S20 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA21 DRAIN IN S21 VSS sg13_lv_nmos w=40u l=0.5u
XN21 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB21 DRAIN T21 S21 VSS sg13_lv_nmos w=40u l=0.5u
XT21 S21 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA22 DRAIN IN S22 VSS sg13_lv_nmos w=40u l=0.5u
XN22 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB22 DRAIN T22 S22 VSS sg13_lv_nmos w=40u l=0.5u
XT22 S22 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA23 DRAIN IN S23 VSS sg13_lv_nmos w=40u l=0.5u
XN23 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB23 DRAIN T23 S23 VSS sg13_lv_nmos w=40u l=0.5u
XT23 S23 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA24 DRAIN IN S24 VSS sg13_lv_nmos w=40u l=0.5u
XN24 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB24 DRAIN T24 S24 VSS sg13_lv_nmos w=40u l=0.5u
XT24 S24 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA25 DRAIN IN S25 VSS sg13_lv_nmos w=40u l=0.5u
XN25 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB25 DRAIN T25 S25 VSS sg13_lv_nmos w=40u l=0.5u
XT25 S25 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA26 DRAIN IN S26 VSS sg13_lv_nmos w=40u l=0.5u
XN26 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB26 DRAIN T26 S26 VSS sg13_lv_nmos w=40u l=0.5u
XT26 S26 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA27 DRAIN IN S27 VSS sg13_lv_nmos w=40u l=0.5u
XN27 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB27 DRAIN T27 S27 VSS sg13_lv_nmos w=40u l=0.5u
XT27 S27 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA28 DRAIN IN S28 VSS sg13_lv_nmos w=40u l=0.5u
XN28 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB28 DRAIN T28 S28 VSS sg13_lv_nmos w=40u l=0.5u
XT28 S28 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA29 DRAIN IN S29 VSS sg13_lv_nmos w=40u l=0.5u
XN29 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB29 DRAIN T29 S29 VSS sg13_lv_nmos w=40u l=0.5u
XT29 S29 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA30 DRAIN IN S30 VSS sg13_lv_nmos w=40u l=0.5u
XN30 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB30 DRAIN T30 S30 VSS sg13_lv_nmos w=40u l=0.5u
XT30 S30 VBN VSS VSS sg13_lv_nmos w=10u l=1u
XA31 DRAIN IN S31 VSS sg13_lv_nmos w=40u l=0.5u
XN31 DRAIN IN DRAIN VSS sg13_lv_nmos w=30u l=0.5u ng=3
XB31 DRAIN T31 S31 VSS sg13_lv_nmos w=40u l=0.5u
XT31 S31 VBN VSS VSS sg13_lv_nmos w=10u l=1u
.ends preamp_gates

.control
save HP HN vcmp#branch vcmn#branch

* tracking time constant
* The step limits do not divide the clock period. A limit that does lands a rounding error
* short of a clock breakpoint, and the run stops with a timestep too small.
tran 1p 40n 0 1.9p
wrdata track_hold_tracking HP HN vcmp#branch vcmn#branch

* pedestal, step and tone
alterparam tracking=0
alterparam clocked=1
alterparam per=2n
alterparam trkw=0.6n
reset
alter RTRK = 1e12
alter RTRKB = 1e12
alter RSEL = 1m
alter RSELB = 1m
save HP HN vddth#branch vtrkm#branch vtrkbm#branch
tran 5p 286.4n 0 9.3p
wrdata track_hold_clocked HP HN vddth#branch vtrkm#branch vtrkbm#branch
.endc

.end
