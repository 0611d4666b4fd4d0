* agree

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/slice_bank.spice
.include $ROOT/cells/adc.spice
.include $ROOT/benches/converter_fixture.spice
* The register output follows CLKD by a clock-to-output delay, about the kit's flip-flop at
* 0.13 to 0.29 ns. The default of 1 ns would move every code one sample late against the
* reader. A delay above the maximum step of 100 ps also keeps d_cosim from cutting a step back
* to its output time. At 10 ps the ramp at tt and a trtol of 7 ended in "timestep too small".
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=150p

* coherent tone, bin 61 of 128 at 500 MS/s, -1 dBFS
.param samples=128
.param start=4
.param tone={61 / (128 * period)}
.param amplitude={0.2 * 10**(-1/20)}
.param stop={(samples + start + 4) * period}

VINP INPSRC 0 sin({vcm} {amplitude} {tone})
VINN INNSRC 0 sin({vcm} {-amplitude} {tone})

.tran 10p {stop} 0 100p

.control
save v(CLKSRC) v(D0) v(D1) v(D2) v(D3) v(D4)
* The encoder's A devices make XSPICE cut trtol to 1 for the whole circuit. The sine runs at
* 2, with about a quarter fewer time points, because at 7 and at 4 it ended in "timestep too
* small" after 79 and 119 ns. Against trtol 1, 7 of the 128 codes at tt moved by one.
set xtrtol=2
run
linearize v(CLKSRC) v(D0) v(D1) v(D2) v(D3) v(D4)
wrdata sine.txt v(CLKSRC) v(D0) v(D1) v(D2) v(D3) v(D4)
.endc

.end
