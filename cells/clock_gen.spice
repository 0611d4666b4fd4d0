* clock generator

.subckt clock_gen CLK TRIM0 TRIM1 TRIM2 TRIM3 VBD TRK TRKB CLKC CLKD VDD VSS
* input inversion, CLKC and CLKD trees, track phases
XDRV CLK CLKO CLKB TRK TRKB CLKC CLKD VDD VSS clock_driver
* duty-cycle correction of the inverted clock
XDCC CLKB TRIM0 TRIM1 TRIM2 TRIM3 VBD CLKO VDD VSS dcc
.ends clock_gen
