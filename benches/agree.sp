* agree

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/slice_bank.spice
.include $ROOT/cells/adc.spice
.include $ROOT/benches/converter_fixture.spice
* The register output follows CLKD by a clock-to-output delay. The default of 1 ns would move
* every code one sample late against the reader.
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=10p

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
* The encoder's A devices make XSPICE cut trtol to 1 for the whole circuit. We keep that: whole
* runs at a trtol of 7 and of 4 ended in "timestep too small" at some corners.
run
linearize v(CLKSRC) v(D0) v(D1) v(D2) v(D3) v(D4)
wrdata sine.txt v(CLKSRC) v(D0) v(D1) v(D2) v(D3) v(D4)
.endc

.end
