* ramp

.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/slice_bank.spice
.include $ROOT/cells/adc.spice
.include $ROOT/benches/converter_fixture.spice
* The register output follows CLKD by a clock-to-output delay. The default of 1 ns would move
* every code one sample late against the reader.
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=10p

.param samples=140
.param start=4
.param span=0.875
.param stop={(samples + start + 4) * period}

* differential ramp, 1.5 LSB beyond full scale at each end
* It starts at the first counted hold edge and crosses 35 LSB in 140 samples, 4 a code.
VINP INPSRC 0 pwl(0 {vcm - span/4} {start * period} {vcm - span/4} {(start + samples) * period} {vcm + span/4} {stop} {vcm + span/4})
VINN INNSRC 0 pwl(0 {vcm + span/4} {start * period} {vcm + span/4} {(start + samples) * period} {vcm - span/4} {stop} {vcm - span/4})

.tran 10p {stop} 0 100p

.control
save v(CLKSRC) v(INPSRC) v(INNSRC) v(D0) v(D1) v(D2) v(D3) v(D4) i(VDD) i(VREFP)
* The encoder's A devices make XSPICE cut trtol to 1 for the whole circuit. We keep that: whole
* runs at a trtol of 7 and of 4 ended in "timestep too small" at some corners.
run
linearize v(CLKSRC) v(INPSRC) v(INNSRC) v(D0) v(D1) v(D2) v(D3) v(D4) i(VDD) i(VREFP)
wrdata ramp.txt v(CLKSRC) v(INPSRC)-v(INNSRC) v(D0) v(D1) v(D2) v(D3) v(D4) i(VDD) i(VREFP)
.endc

.end
