* comparator clock pin driver of the slice benches

* A kit inverter gives the CLKC pin the edges of the converter's tree. Its source is
* inverted and 60 ps early, about the inverter's delay, so the strobes fall at 1 ns plus 2 ns steps.
VCK ck 0 pulse({vdd} 0 0.925n 30p 30p 970p 2n)
RCK ck ckin 50
XCKP CLKC ckin vdd vdd sg13_lv_pmos w=1.65u l=0.13u
* rising edge of the tree, about 180 ps at ss_hot
XCKN CLKC ckin 0 0 sg13_lv_nmos w=1.05u l=0.13u
* falling edge of the tree, about 220 ps at ss_hot with the reset pulse discharging into the pin
Cwire_clkc CLKC 0 5f
* a thirty-first of the wire across the array
