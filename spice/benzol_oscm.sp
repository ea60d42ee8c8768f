* benzol_oscm: measurement oscillator; x is the sensor pin SX and a the sensor drive SD,
* b and t the kick node and the test string's far end on benzol_array
.subckt benzol_oscm x a b t tm sl0 sl1 sl2 en ckm vdd vss

* threshold, every input on x
xs0 x z en vdd vdd vss benzol_slice                  $ slice 0 on with EN
xs1 x z en sl0 vdd vss benzol_slice
xs2 x z en sl1 vdd vss benzol_slice
xs3 x z en sl2 vdd vss benzol_slice

* restoring chain
xchain z en a b ckm vdd vss benzol_chain

* test driver on the string's far end t
xtm a tm t vdd vss benzol_hvdrv                      $ high impedance with TM low

* estimated wire loads outside the drawn array, whose own wiring comes from its extraction
cwx x vss 10f                                        $ four slices and the run to the array
cwz z vss 0.5f                                       $ four abutted slices to the taper
cwa a vss 10f                                        $ drive to the pin and the test driver
cwb b vss 5f                                         $ B driver to the array
cwck ckm vss 20f                                     $ clock to the logic
.ends benzol_oscm
