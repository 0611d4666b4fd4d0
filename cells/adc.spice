* adc

.subckt adc VINP VINN VREFP VREFN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 RST_N D0 D1 D2 D3 D4 VDD VSS DVDD

* front end
XTH VINP VINN TRK TRKB HP HN VDD VSS track_hold
XLADDER VREFP VREFN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VSS ladder
XBIAS IBIAS VBN VBD VDD VSS preamp_bias

* slices
XSLICES HP HN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31
+ CLKC Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ VBN VDD VSS slice_bank

* clocks
XCLOCK CLK TRIM0 TRIM1 TRIM2 TRIM3 VBD TRK TRKB CLKC CLKD VDD VSS clock_gen

* wire estimate, nets across the array
CwireHP HP VSS 100f
CwireHN HN VSS 100f
CwireCLKD CLKD VSS 20f
CwireCLKC CLKC VSS 150f

* encoder, RTL under Icarus
* Comparator k gives thermometer bit k - 1. The shim fills the Verilog ports in order from one
* input vector, each port most significant bit first.
ATHERM [Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1]
+ [T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0] encoder_in
AEDGE [CLKD RST_N] [DCLK DRST] encoder_in
AENC [T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ DCLK DRST] [E4 E3 E2 E1 E0] null encoder_rtl
AOUT [E0 E1 E2 E3 E4] [D0 D1 D2 D3 D4] encoder_out

* Bridge delays are explicit, because XSPICE defaults to 1 ns.
* Each deck gives the model encoder_rtl, since only it knows the path of the compiled RTL.
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.ends adc
