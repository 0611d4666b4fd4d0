# Touvane

Touvane is a 5-bit, 500 MS/s flash ADC hard macro for the IF digitizer of an automotive radar, built on IHP SG13G2 with 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 125 C. The full scale is 0.8 V peak-to-peak differential at 0.8 V common mode, so one LSB is 25 mV.

The macro carries a production trim of the comparator clock's duty cycle. A duty-cycle correction cell delays the clock through a current-starved inverter whose cap_cmim loads are switched by a 4-bit code, and a NAND edge combiner merges the delayed and direct clocks so that only the end of the evaluation phase moves. Longer evaluation buys the latches regeneration time at low supply, until the reset phase grows too short. The delayed path's restoring stage trips against a copy of the bias current and a PMOS on the delay node. The 16 codes span 12.8 to 16.3 points of duty cycle over the five corners (CI run of c170124) and 13.1 to 18.2 points at the seven crossings that `make crossings` runs, passives against transistors among them (run on 5cbaaf4, whose dcc is the same).

```
                                ┌──────── slice x31 (drawn) ───────┐
 VINP ─┐   ┌────────────┐ HP,HN │┌──────────┐ PP,PN ┌────────────┐ │ T[30:0] ┌─────────┐
 VINN ─┴──▶│ track_hold │──────▶││ preamp   │──────▶│ comparator │ │────────▶│ encoder │──▶ D[4:0]
           └─────▲──────┘       │└──▲───▲───┘       │ SR out     │ │         │ (RTL)   │
                 │ TRK,TRKB     └───┼───┼───────────┴──────▲─────┴─┘         └────▲────┘
 VREFP ─┐   ┌────┴───┐  taps       │   │ VBN              │ CLKC                 │ CLKD
 VREFN ─┴──▶│ ladder │─────────────┘ ┌─┴──────────┐ ┌─────┴─────────────────────┴─┐
            └────────┘               │ preamp_bias│ │ clock_gen (dcc inside)      │◀── CLK, TRIM[3:0]
 IBIAS ─────────────────────────────▶└─────┬──────┘ └──────────────▲──────────────┘
                                           └──── VBD ──────────────┘
```

A bootstrapped CMOS track-and-hold holds the input on cap_cmim capacitors, and tracking starts as the dcc output rises, beside the CLKC tree. One rppd ladder of about 3.1 kohm from VREFN to VREFP gives symmetric taps, and fifteen cap_cmim capacitors, each across a pair of taps T(k) and T(32 - k), hold the differential thresholds against the preamplifiers' kicks. Slice k compares the held differential input with (k - 16) x 25 mV through a dual-pair preamplifier. Dummy devices on the preamplifier's opposite outputs cancel the drain overlap of its input devices, so that the preamplifier's settling does not leak back onto the floating hold nodes. Each comparator is a preamp-latch with a pMOS reset pulse that starts with CLKC falling and ends early enough to leave the input stage a gain window before the strobe at every trim code, and a NAND SR latch. The SystemVerilog encoder votes out bubbles, addresses a quasi-gray ROM, registers the gray word on CLKD and converts it to offset binary on the next CLKD edge, so a sample reaches D about three periods after its hold edge.

Every block is a hand-written ngspice subcircuit in `cells/`. The preamplifier and comparator of one level form one drawn cell, `slice`, which `scripts/draw_slice.py` draws from the kit's PCells with its own wires (picture below, from that script). The drawing is laid out for matching: the preamplifier's input quad is common-centroid, the comparator pair is ABBA with a dummy finger at each end, the latch rows carry end dummies, the two gain loads are folded side by side, and the lines that switch run on the mirror axis or couple alike onto both latch nodes. Every bench of the converter simulates the slice's extracted netlist, and its own configuration `signoff/slice.toml` holds DRC, LVS and its decision time on the extracted netlist. Every whole-converter bench runs the encoder RTL under ngspice's d_cosim with Icarus.

A real-number SystemVerilog model of the converter (`model/`) runs under Verilator with the encoder's RTL inside it. It takes its offsets, latch timing, memory, duty cycles, T/H transfer and a noise estimate from short transistor runs of the blocks at each corner (`touvane/calibrate.py`), and carries the records that are too long for transistors: 4096-sample spectra, 200 instances for DNL, and the tester's trim search over 16 codes (`touvane/trim.py`).

![The drawn slice](doc/slice_layout.png)

## Results

The figures below are from the clean-clone run of `.ci/run` on commit c170124, on an 8-core machine, which took 1,011 s of wall time (`build/signoff/touvane/spec/table.md`, `build/signoff/slice/spec/table.md` and `build/signoff/trim_crossings/spec/table.md` of that run). The slice's configuration and the trim crossings' configuration signed off with SIGNOFF PASS. The converter's ended in SIGNOFF OPEN, because one project row, the offset at code 1111, misses at ss_hot and stands in `signoff/pending`; every row of the specification was met and every planted fault was caught. In every converter bench the slices are the extracted netlist of the drawn slice with its fingers merged, and the track-and-hold, ladder, bias and clock blocks are their schematics with estimated wire loads. signoff writes "met on the schematic" for such a mixed run. The slice's own row is on Magic's extracted netlist alone. The model's figures come from the real-number model, calibrated at each corner by short runs of those same transistor netlists. The five corners are tt, ss_hot, ss_cold, ff_cold and ff_hot (ff devices, 1.08 V, 125 C, bcs passives). The trim crossings' configuration runs the duty bench with ss devices and bcs passives at 1.08 V (ss_bcs_hot at 125 C, ss_bcs_cold at -40 C) and with ff devices and wcs passives (ff_wcs_cold at 1.32 V and -40 C, ff_wcs_hot at 1.08 V and 125 C).

| Row of the specification | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Offset sigma of preamp plus latch at 1.08 V | at most 3 mV | 2.62 mV | ff_hot, 30 samples | transistors |
| Decision time at the trimmed code, 12.5 mV | at most 700 ps | 469 ps | ss_hot, code 0000 | transistors, code from the model's search |
| Decision time of the extracted slice alone | at most 700 ps | 567 ps | ss_hot | transistors, slice configuration |
| Trim span over the 16 codes | at least 12 points | 12.82 points | ff_hot | transistors |
| Smallest step between adjacent codes | at least 0 points | 0.60 points | ff_hot | transistors |
| Duty cycle at code 0000 | 48 to 52 % | 48.54 % | ss_hot | transistors |
| Missing codes on the slow ramp | 0 | 0 | every corner | transistors |
| Largest code error on the slow ramp | at most 1 LSB | 1 LSB | every corner | transistors |
| Power from 1.2 V, ladder in, encoder out | at most 24 mW | 15.34 mW | tt | transistors |
| ENOB of the transistors, 128 samples, -1 dBFS | at least 4.3 bits | 4.75 bits | tt | transistors |
| Model against transistor SNDR | at most 1.5 dB | 0.18 dB | tt | model and transistors |
| ENOB on the model after trim | at least 4.3 bits | 4.53 bits | ss_hot, first draw | model |
| ENOB on the model after trim, stretch | at least 4.6 bits | 4.53 bits, missed | ss_hot, first draw | model |
| DNL yield of 200 model instances at 1.08 V | at least 95 % | 100 % | every corner and draw | model |
| Encoder bench around the model, failures | 0 | 0 | | RTL |
| Unknown output bits after reset in Icarus | 0 | 0 | | RTL |
| Routing and antenna violations, stock flow | 0 | 0 | | flow |
| Setup slack at slow and fast corners, 5 % derate | at least 0 ns | 0.109 ns | | flow |
| Hold slack at slow and fast corners, 5 % derate | at least 0 ns | 0.116 ns | | flow |
| Strobe after the hold edge (project's own) | at least 900 ps | 1175 ps | ff_cold | transistors |
| Move of a stored decision in reset (project's own) | at most 120 mV | 2.22 mV | ff_cold | transistors |
| 12.5 mV after full scale at code 1111, ideal source on 2.5 pF (project's own) | 0 wrong | 0 | every corner | transistors |
| Share of the previous sample at the strobe (project's own) | at most 3 % | 2.59 % | ss_hot | transistors |
| Offset sigma at code 1111 (project's own) | at most 3 mV | 3.38 mV, missed | ss_hot, 30 samples | transistors |
| Threshold error at the strobe (project's own) | at most 2.5 mV | 1.33 mV | ss_hot | transistors |
| Trim span, passives against transistors (project's own) | at least 12 points | 13.10 points | ss_bcs_hot | transistors |
| Smallest step, passives against transistors (project's own) | at least 0 points | 0.77 points | ss_bcs_cold | transistors |
| Duty cycle at code 0000, passives against transistors (project's own) | 48 to 52 % | 48.48 % | ss_bcs_hot | transistors |

The memory deck drives its 12.5 mV input after full scale from an ideal source through 25 ohm onto 2.5 pF, and through the track-and-hold the same case is decided wrong at ss_hot, because the held share of the full-scale sample, about 16 mV at position 1, exceeds 12.5 mV (design notes, Memory deck through the T/H). The offset bench takes its input through the track-and-hold, clocks the slice from clock_gen and bisects each mismatch sample at codes 0000 and 1111. Its sigma at code 0000 is 2.10, 2.56, 1.97, 1.97 and 2.62 mV at tt, ss_hot, ss_cold, ff_cold and ff_hot, and at code 1111 2.28, 3.38, 2.19, 2.04 and 2.85 mV. The tester's search chose code 0000 at every corner. Its model SNDR differs by less than 0.01 dB between the 16 codes, because the model still gives every code the same memory, so the tie goes to the lower code (design notes, Model and its calibration). The transistor sine run converted a 238.28 MHz tone at 30.34 dB SNDR, with a fitted amplitude of 14.13 LSB against 14.26 LSB at -1 dBFS, and the model gave 30.16 dB for the same tone. The slow ramp's first, middle and last transitions lay at -379.6, +1.6 and +376.6 mV at tt and ff_cold, at -373.4, +1.6 and +370.4 mV at ss_hot, at -373.4, +1.6 and +376.6 mV at ss_cold, and at -367.1, +1.6 and +370.4 mV at ff_hot, read halfway between samples 6.25 mV apart. At ff_hot the end transitions therefore lie up to 8 mV inside their places, beyond a quarter LSB, and this is open. At every corner the ramp's first code was 0 and its last 31, with no wrap.

CI aims at 30 minutes and took 16.9 in that run. From the time stamps of their run folders the converter's benches took about 117 CPU-minutes, of which the five ramps took 44, the ten model runs 24, the 150 offset samples 20, the ten dnl runs 10 and the sine 9 (design notes, Run time). The user time of all processes was 122 CPU-minutes, inside the aim of 200 that a machine of 2 cores would need to finish CI within its limit. The benches are those of the run of d4ddfb1, which took 45.2 minutes and about 310 CPU-minutes, apart from the dcc, the damped offset deck and the four duty runs of the trim crossings. We did not run the older commit on this machine, so the two runs do not show how much of the difference lies in the machine.

The open items stand in `signoff/pending`: the offset at code 1111 at ss_hot, with three recorded attempts, and at the crossings ff_hot_low and fs_hot, the end transitions at ff_hot, the drawn trim cell, the model's terms per code, one tester procedure for both benches, the memory and decision decks through the track-and-hold, the calibration deck at the held common mode, the held share at full scale, the calibration and deck-reader tests, the model figure for the T/H driver fault, the T/H's operating area, and the slice's fill exclusion for Activ and GatPoly.

## Use

A coherent -1 dBFS tone at 240.85 MHz converted by the model at the typical corner. The command first runs the short transistor decks that calibrate the model (the 31 offsets, the front end, the noise, the duty cycles and the latch timing at the tester's condition and at tt), lets the tester's search choose the trim code, and then prints the 4096 codes with their SNDR and ENOB. It took 6.1 minutes on one core with the slice's extraction, on commit d4ddfb1 (4.74 bits at code 0000):

    make convert

The whole converter in transistors on a 238.28 MHz tone, 128 codes with their SNDR and fitted amplitude, is the second way. It took 23.4 minutes on one core of the loaded machine in the CI run of d4ddfb1, with the model's calibration beside it:

    make convert-transistors

The tests, pytest on the measurement code and then `signoff run` whole on each configuration in `signoff/`, the two side by side:

    make test

`make logic` and `make flow` run the encoder's logic bench and reset test, and its pass through the stock OpenROAD flow, as signoff does. `make datasheet RUN=build/signoff/touvane` draws the datasheet's plots and its table of rows from a finished sign-off run into `doc/plots/`. Two longer sweeps stay outside CI, and their results are kept in `doc/design_notes.md`. `make -k -j4 crossings` runs the short benches of every block at the crossings that the five corners leave out (configuration `signoff/crossings/touvane.toml`), and `make -j4 sine-corners` runs the transistor sine near Nyquist at ss_hot, ss_cold and ff_cold and an 11.7 MHz tone at tt.

All of them need the tools of this machine's image: ngspice 45 with d_cosim, Icarus Verilog, Verilator, KLayout with its Python, Magic, OpenROAD with the stock flow under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.8 V +/- 0.2 V each, driven from 25 ohm each side | analog input |
| VREFP, VREFN | input | 1.0 V, 0.6 V | ladder references |
| IBIAS | input | 50 uA into the pin | bias of the preamplifier tails and the dcc |
| CLK | input | CMOS, 500 MHz, 50 % duty at the pin | sample clock, the input is held on its falling edge |
| TRIM[3:0] | input | CMOS, static | duty-cycle trim code, 0000 nominal |
| RST_N | input | CMOS | encoder reset, active low |
| D[4:0] | output | CMOS | output code, offset binary, registered |
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply |
| DVDD | supply | same as VDD | encoder supply |

An input beyond full scale gives code 0 or 31 and never wraps. The ramp bench drives the input 1.5 LSB beyond each end and prints the first and last codes, a wrap flag (first_code, last_code and wraps), and the inputs of the first, middle and last transitions, ideally at -375, 0 and +375 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, the bank of 31 slices (written by `scripts/make_banks.py`) and the top level `adc.spice` |
| `rtl/` | the encoder and its d_cosim shell |
| `model/` | the real-number model and the encoder's self-checking bench, for Verilator |
| `flow/` | the encoder's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks of the benches |
| `touvane/` | measurement code: SNDR, ENOB, missing codes, code error, DNL and power, the readers of the benches, the model's calibration and the trim search |
| `scripts/` | the bank generator, the slice's drawing script, the merge of its extracted fingers, the balance of its matched pairs after extraction, and the datasheet's plots |
| `signoff/` | the configurations of the converter, the slice and the trim rows at the crossings of passives against transistors, the project's copies of the locked limits, the crossings configuration, and the open items |
| `doc/` | datasheet with its plots, design review, design notes, the slice picture |
| `tests/` | pytest tests and their cases, the encoder's reset bench, and the planted faults as patches |
