* benzol_hvdrv: tri-state driver unit, thick-oxide output devices on OUT
.subckt benzol_hvdrv IN OE OUT VDD VSS

* enable inverse
xoen oeb OE VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ static pin
xoep oeb OE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* pg = NAND(IN, OE): high holds the PMOS off
xpna pg IN xp VSS sg13_lv_nmos w=1u l=0.13u         $ stacked pair, 25 fF hv gate in about 0.1 ns
xpnb xp OE VSS VSS sg13_lv_nmos w=1u l=0.13u
xppa pg IN VDD VDD sg13_lv_pmos w=1u l=0.13u
xppb pg OE VDD VDD sg13_lv_pmos w=1u l=0.13u

* ng = NOR(IN, oeb): low holds the NMOS off
xnna ng IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ 7 fF hv gate
xnnb ng oeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnpa ng IN xn VDD sg13_lv_pmos w=2u l=0.13u         $ stacked pair
xnpb xn oeb VDD VDD sg13_lv_pmos w=2u l=0.13u

* output, the only devices on OUT
xop OUT pg VDD VDD sg13_hv_pmos w=8u l=0.6u ng=2    $ 4.9 kOhm at slow; L over minimum halves the off current at fast
xon OUT ng VSS VSS sg13_hv_nmos w=2u l=0.6u         $ 3.7 kOhm at slow, 0.015 nA off at fast

.ends benzol_hvdrv
