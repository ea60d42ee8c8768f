* benzol_hvdrv: tri-state driver unit, thick-oxide output devices on OUT
.subckt benzol_hvdrv IN OE OUT VDD VSS units=1
* units: copies of the unit in parallel. It goes to the m of each kit device, which the kit passes to
* the device's multiplier and divides its mismatch sigma by the root of; no m sits on a subcircuit of
* ours. Four units at m = 4 gave the same OUT as four instances to seven digits (tt, DC and transient).

* enable inverse
xoen oeb OE VSS VSS sg13_lv_nmos w=0.3u l=0.13u m={units}   $ static pin
xoep oeb OE VDD VDD sg13_lv_pmos w=0.6u l=0.13u m={units}

* pg = NAND(IN, OE): high holds the PMOS off
xpna pg IN xp VSS sg13_lv_nmos w=1u l=0.13u m={units}       $ stacked pair, 25 fF hv gate in about 0.1 ns
xpnb xp OE VSS VSS sg13_lv_nmos w=1u l=0.13u m={units}
xppa pg IN VDD VDD sg13_lv_pmos w=1u l=0.13u m={units}
xppb pg OE VDD VDD sg13_lv_pmos w=1u l=0.13u m={units}

* ng = NOR(IN, oeb): low holds the NMOS off
xnna ng IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u m={units}    $ 7 fF hv gate
xnnb ng oeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u m={units}
xnpa ng IN xn VDD sg13_lv_pmos w=2u l=0.13u m={units}       $ stacked pair
xnpb xn oeb VDD VDD sg13_lv_pmos w=2u l=0.13u m={units}

* output, the only devices on OUT
xop OUT pg VDD VDD sg13_hv_pmos w=8u l=0.6u ng=2 m={units}  $ 4.9 kOhm at slow; L over minimum halves the off current at fast
xon OUT ng VSS VSS sg13_hv_nmos w=2u l=0.6u m={units}       $ 3.7 kOhm at slow, 0.015 nA off at fast

.ends benzol_hvdrv
