# Touvane

Touvane is a 5-bit, 500 MS/s flash ADC hard macro for the IF digitizer of an automotive radar, built on IHP SG13G2 with 1.2 V sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 125 C. The full scale is 0.8 V peak-to-peak differential at 0.8 V common mode, so one LSB is 25 mV.

The macro carries a production trim of the comparator clock's duty cycle. A duty-cycle correction cell delays the clock through a current-starved inverter whose cap_cmim loads are switched by a 4-bit code, and a NAND edge combiner merges the delayed and direct clocks so that only the end of the evaluation phase moves. Longer evaluation buys the latches regeneration time at low supply, until the reset phase grows too short.

```
 VINP ─┐   ┌────────────┐ HP,HN ┌──────────┐ P,N   ┌─────────────┐ T[30:0] ┌─────────┐
 VINN ─┴──▶│ track_hold │──────▶│ preamp   │──────▶│ comparator  │────────▶│ encoder │──▶ D[4:0]
           └─────▲──────┘       │ x31      │       │ x31, SR out │         │ (RTL)   │
                 │ TRK,TRKB     └──▲───▲───┘       └──────▲──────┘         └────▲────┘
 VREFP ─┐   ┌────┴───┐  taps       │   │ VBN              │ CLKC                 │ CLKD
 VREFN ─┴──▶│ ladder │─────────────┘ ┌─┴──────────┐ ┌─────┴─────────────────────┴─┐
            └────────┘               │ preamp_bias│ │ clock_gen (dcc inside)      │◀── CLK, TRIM[3:0]
 IBIAS ─────────────────────────────▶└─────┬──────┘ └──────────────▲──────────────┘
                                           └──── VBD ──────────────┘
```

A bootstrapped CMOS track-and-hold holds the input on cap_cmim capacitors. One rppd ladder from VREFN to VREFP gives symmetric taps, and comparator k compares the held differential input with (k - 16) x 25 mV through a dual-pair preamplifier. Each comparator is a preamp-latch with pMOS reset and a NAND SR latch, and the SystemVerilog encoder votes out bubbles, addresses a quasi-gray ROM and registers offset binary on CLKD. Every block is a hand-written ngspice subcircuit in `cells/`, and every whole-converter bench runs the encoder RTL under ngspice's d_cosim with Icarus.

## Results

RESULTS_TABLE

## Use

The converter on a coherent -1 dBFS tone at 238 MHz, at the typical corner, with its 128 output codes and SNDR:

    make convert

The tests, pytest on the measurement code and then `signoff run` whole on each configuration in `signoff/`:

    make test

Both need the tools of this machine's image: ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.8 V +/- 0.2 V each | analog input |
| VREFP, VREFN | input | 1.0 V, 0.6 V | ladder references |
| IBIAS | input | 50 uA into the pin | bias of the preamplifier tails and the dcc |
| CLK | input | CMOS, 500 MHz, 50 % | sample clock, the input is held on its falling edge |
| TRIM[3:0] | input | CMOS, static | duty-cycle trim code, 0000 nominal |
| RST_N | input | CMOS | encoder reset, active low |
| D[4:0] | output | CMOS | output code, offset binary, registered |
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply |
| DVDD | supply | same as VDD | encoder supply |

An input beyond full scale gives code 0 or 31 and never wraps. The ramp bench drives the input 3 LSB beyond each end and prints the first and last codes and a wrap flag.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, the banks (written by `scripts/make_banks.py`) and the top level `adc.spice` |
| `rtl/` | the encoder and its d_cosim shell |
| `benches/` | ngspice decks of the benches |
| `touvane/` | measurement code: SNDR, ENOB, missing codes, code error, DNL and power, and the readers of the benches |
| `signoff/` | the configuration, the project's copy of the locked limits, and the open items |
| `doc/` | design review, design notes |
| `tests/` | pytest tests and their cases |
