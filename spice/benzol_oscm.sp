* benzol_oscm: measurement oscillator; x is the sensor pin SX and a the sensor drive SD
.subckt benzol_oscm x a tm sl0 sl1 sl2 en ckm vdd vss

* threshold, every input on x
xs0 x z en vdd vdd vss benzol_slice                  $ slice 0 on with EN
xs1 x z en sl0 vdd vss benzol_slice
xs2 x z en sl1 vdd vss benzol_slice
xs3 x z en sl2 vdd vss benzol_slice

* restoring chain
xchain z en a b ckm vdd vss benzol_chain

* C1, x to ground, top plate on x
xc1a x vss cap_cmim w=40.77u l=40.77u mm_ok=1        $ 2.5 pF unit, C1 = 10 pF
xc1b x vss cap_cmim w=40.77u l=40.77u mm_ok=1
xc1c x vss cap_cmim w=40.77u l=40.77u mm_ok=1
xc1d x vss cap_cmim w=40.77u l=40.77u mm_ok=1

* C2, x to the kick node, bottom plate on b
xc2a x b cap_cmim w=40.77u l=40.77u mm_ok=1          $ k = C2/Ctot = 10/21 with the pin
xc2b x b cap_cmim w=40.77u l=40.77u mm_ok=1
xc2c x b cap_cmim w=40.77u l=40.77u mm_ok=1
xc2d x b cap_cmim w=40.77u l=40.77u mm_ok=1

* test string, wired to x, driven by A's phase in test mode
xru1 x s1 vss rhigh w=3u l=182.4u                    $ Ru = 83.9 kOhm typ (1360 Ohm/sq, heads included), 547 um2
xru2 s1 s2 vss rhigh w=3u l=182.4u
xru3 s2 s3 vss rhigh w=3u l=182.4u
xru4 s3 t vss rhigh w=3u l=182.4u
xtm a tm t vdd vss benzol_hvdrv                      $ high impedance with TM low

* estimated wire loads
cwx x vss 20f                                        $ caps, slices and string
cwz z vss 0.5f                                       $ four abutted slices to the taper
cwa a vss 10f                                        $ drive to the pin and the test driver
cwb b vss 10f                                        $ kick node to the C2 bottom plates
cwck ckm vss 20f                                     $ clock to the logic
.ends benzol_oscm
