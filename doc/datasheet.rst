Touvane datasheet
=================

Touvane is a 5-bit flash ADC hard macro that converts at 500 MS/s for the IF digitizer of an automotive radar. It is built on IHP SG13G2 with 1.2 V sg13_lv devices and works from 1.08 to 1.32 V and from -40 to 125 C. The full scale is 0.8 V peak-to-peak differential around a 0.8 V common mode, so one LSB is 25 mV. The output is offset binary on D[4:0], registered on the comparator clock.

Design
------

The input passes a bootstrapped CMOS track-and-hold onto cap_cmim hold capacitors. It holds on the falling edge of CLK and tracks again as the duty-cycle correction cell's output rises. One rppd ladder of about 3.1 kohm between VREFN and VREFP gives 31 pairs of taps, and slice k compares the held differential input with the tap difference, (k - 16) x 25 mV. A cap_cmim capacitor across each pair of taps holds the tap difference against the kicks of the preamplifier gates, so that every threshold is back within 1.4 mV of its DC value at the strobe. Each slice is one drawn cell with a dual-pair NMOS preamplifier on rppd loads and a preamp-latch comparator. The comparator is reset by a short pMOS pulse that starts as CLKC falls and ends about 0.43 ns later at the slow corner, so that its input stage keeps a gain window before the strobe even at code 1111, and its decision is kept in a NAND SR latch while it resets. Dummy devices on the preamplifier's opposite outputs cancel the drain overlap of its input devices, so that the preamplifier's settling does not leak back onto the floating hold nodes.

The duty-cycle correction cell is the technique of this macro. It delays the inverted sample clock through a starved inverter whose cap_cmim loads are switched by TRIM[3:0], and a NAND edge combiner merges the delayed and direct clocks, so only the end of the comparators' evaluation phase moves with the code. A longer evaluation buys the latches regeneration time at low supply, until the reset phase grows too short. One unit is about 22 ps at tt. The delayed path's restoring stage trips against a copy of the bias current and a PMOS on the delay node instead of at an inverter's threshold. The 16 codes span 12.8 to 16.3 points over the five corners and 13.1 to 18.2 points at the seven crossings of ``make crossings``, slow devices with bcs passives and fast ones with wcs passives among them, and code 0000 lies between 48.5 and 51.5 % there (CI run of c170124, crossings run on 5cbaaf4 with the same dcc).

The 31 SR outputs form a thermometer code. The encoder votes out single bubbles with a three-input majority, cuts the voted code to a one-hot line and addresses a quasi-gray ROM. The gray word is registered on CLKD, and converted to offset binary and registered on the next CLKD edge. Voting, ROM and conversion together do not fit between the latest comparator decision (700 ps after the strobe) and the next strobe at the slow corner, which is why the conversion has a register stage of its own.

A sample held on the falling CLK edge of period n therefore appears on D about three periods later, after the comparators' strobe and the two encoder registers. An input beyond full scale gives code 0 or 31 and never wraps.

The macro has no feedback amplifier and no self-biased block. The preamplifiers and comparators run open loop, the track-and-hold's bootstrap is a switched capacitor without a loop, and the preamplifier and dcc bias are mirrored from the current that the chip feeds into IBIAS. No stability or start-up row therefore applies.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - input
     - 0.8 V +/- 0.2 V each, driven from 25 ohm each side
     - analog input, held on the falling CLK edge
   * - VREFP, VREFN
     - input
     - 1.0 V, 0.6 V
     - ladder references
   * - IBIAS
     - input
     - 50 uA into the pin
     - bias of the preamplifier tails and the dcc
   * - CLK
     - input
     - CMOS, 500 MHz, 50 % duty at the pin
     - sample clock
   * - TRIM[3:0]
     - input
     - CMOS, static
     - duty-cycle trim code, 0000 nominal
   * - RST_N
     - input
     - CMOS
     - encoder reset, active low
   * - D[4:0]
     - output
     - CMOS
     - output code, offset binary, registered, three periods of latency
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - analog supply
   * - DVDD
     - supply
     - same as VDD
     - encoder supply

Trim procedure
--------------

The tester trims each die once, at 1.08 V and 27 C. It sweeps the 16 codes, converts a -1 dBFS tone near 241 MHz at each, and keeps the code with the best SNDR. Two codes within 0.01 dB count as a tie, and the lower code wins it, because it leaves the comparators the longer reset. The code is then frozen, and the macro must meet its specification at every supply and temperature with it.

In the project the same search runs on the real-number model (``touvane/trim.py``), which takes its parameters from short transistor runs of the blocks on a die of the corner's process and passives at the tester's condition. The model bench then judges ENOB at the corner's own supply and temperature with the frozen code, and the decision bench times the slice at that code at ss_hot.

Results
-------

Every row below is judged at its worst corner and mismatch draw in the clean-clone CI run of commit c170124, at the five corners tt, ss_hot, ss_cold, ff_cold and ff_hot. The slice's configuration and the trim crossings' configuration signed off there, and the converter's ended open on one project row, the offset sigma at code 1111, which reads 3.38 mV at ss_hot against 3 mV. The trim crossings hold the span, the smallest step and code 0000 with ss devices and bcs passives at 1.08 V and with ff devices and wcs passives, where the worst figures are 13.10 points, 0.77 points and 48.48 %. The table and the plots are written by ``scripts/plot_datasheet.py`` from that run (``make datasheet``). Transistor figures simulate the slice's extracted netlist with its fingers merged, beside the schematics of the track-and-hold, ladder, bias and clock blocks with estimated wire loads. Model figures come from the real-number model calibrated at the same corner by short runs of those netlists. The slice's own decision time, on Magic's extracted netlist alone, is 567.3 ps at ss_hot against the same 700 ps limit. The offset bench takes its input through the track-and-hold and clocks the slice from clock_gen at codes 0000 and 1111. At the crossings ff devices at 1.08 V and 125 C with typical passives, and fs devices at 1.08 V and 125 C, 30 offset samples give 2.97 and 2.73 mV at code 0000 and 3.15 and 3.21 mV at code 1111 (signoff sim on 4fbca9e), which stay open.

The tester's search chose code 0000 at every corner, because the model's SNDR differs by less than 0.01 dB between codes there, and the lower code wins a tie. The model does not yet carry a memory or an offset for each code, so this choice is not yet the transistors'. The noise of the model is an estimate from .noise of the preamplifier and kT/C of the hold capacitors (0.19 to 0.34 mV over the corners), because ngspice has no periodic noise analysis.

The figures hold with VINP and VINN driven from 25 ohm each side and CLK at 50 % duty at the pin, as every whole-converter bench drives them. The track-and-hold tracks until CLK falls, so a higher source impedance or a shorter CLK high time lowers its gain near Nyquist at the slow corner, and with 50 ohm on each side and CLK at 48 % the converter misses 4.3 bits at ss_hot.

Typical performance at tt from 1.2 V: 15.34 mW with the ladder and without the encoder, 30.34 dB SNDR (4.75 bits) on 128 transistor samples of a -1 dBFS tone at 238.28 MHz, and 30.04 dB (4.70 bits) on 4096 model samples at 240.85 MHz for the first mismatch draw.

.. include:: plots/rows.rst

Plots
-----

.. figure:: plots/ramp_transfer.png

   Code against differential input on the slow ramp at tt, transistors with the extracted slice.

.. figure:: plots/ramp_dnl.png

   DNL of the same ramp, from the code density of 4 samples an LSB.

.. figure:: plots/spectra.png

   Spectra of 128 coherent samples of a -1 dBFS tone at 238.28 MHz at tt, transistors and the noiseless model calibrated at tt.

.. figure:: plots/duty.png

   CLKC duty cycle against trim code at the five corners, transistors.

.. figure:: plots/model_sndr.png

   Model SNDR against trim code at the tester's condition for the first mismatch draw of each corner, with the frozen code marked.

.. figure:: plots/decision.png

   Latch decision time against input at ss_hot at the frozen code, after an opposite and after a same-sign full-scale sample, with the fitted regeneration law.

.. figure:: slice_layout.png

   The drawn slice, 32.00 by 82.63 um, from ``scripts/draw_slice.py``.
