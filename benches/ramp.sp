* ramp

.include $ROOT/cells/clock_gen.spice
.include $ROOT/cells/slice_bank.spice
.include $ROOT/cells/adc.spice
.include $ROOT/benches/converter_fixture.spice
* The register output follows CLKD by a clock-to-output delay, about the kit's flip-flop at
* 0.13 to 0.29 ns. The default of 1 ns would move every code one sample late against the
* reader. A delay above the maximum step of 100 ps also keeps d_cosim from cutting a step back
* to its output time. At 10 ps the ramp at tt and a trtol of 7 ended in "timestep too small".
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=150p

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
* The encoder's A devices make XSPICE cut trtol to 1 for the whole circuit. The ramp runs at 2,
* as the sine does. At ngspice's analog default of 7 it took half the time of 1, but with the
* ladder's capacitors and the new dcc stage it ended in "timestep too small" at tt and ff_cold.
* If a run ends so at 2, remove the line to go back to 1.
set xtrtol=2
run
linearize v(CLKSRC) v(INPSRC) v(INNSRC) v(D0) v(D1) v(D2) v(D3) v(D4) i(VDD) i(VREFP)
wrdata ramp.txt v(CLKSRC) v(INPSRC)-v(INNSRC) v(D0) v(D1) v(D2) v(D3) v(D4) i(VDD) i(VREFP)
.endc

.end
