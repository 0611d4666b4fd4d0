* converter fixture

.param period=2n
.param edge=30p

* supplies and references
VDD VDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VREFP REFP 0 {vrefp}
RREFP REFP VREFP 10
VREFN REFN 0 {vrefn}
RREFN REFN VREFN 10
IBIAS 0 IBIAS 50u
RBIAS IBIAS 0 1meg

* clock, hold edge falling
VCLK CLKSRC 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})
RCLK CLKSRC CLK 50
VRST RSTSRC 0 pwl(0 0 1n 0 {1n + edge} {vdd})
RRST RSTSRC RST_N 50

* input through the source impedance
RINP INPSRC VINP 25
RINN INNSRC VINN 25

* code 0000
VTRIM TRIM 0 0

XADC VINP VINN VREFP VREFN IBIAS CLK TRIM TRIM TRIM TRIM RST_N D0 D1 D2 D3 D4 VDD 0 DVDD adc

* A charge tolerance of 0.1 pC halves the time points of the whole converter. Against the
* default it moved CLKC edges by 3 ps and held values by 0.1 mV, and left every code the same.
* A relative tolerance of 2e-3 takes a further 23 % of the time points and gave the same 128
* codes of the sine at tt as 1e-3.
* The hold and boost nodes float in DC while the T/H holds, and the operating point diverged
* at ss_cold. A 1 Tohm shunt on every node gives them a DC path and draws 1 pA a volt.
.options chgtol=1e-13 reltol=2e-3 rshunt=1e12
