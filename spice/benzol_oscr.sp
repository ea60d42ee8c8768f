* benzol_oscr: reference oscillator, R_ref of the test string's units
.subckt benzol_oscr en ckr vdd vss

* threshold, four slices always on
xs0 x z en vdd vdd vss benzol_slice
xs1 x z en vdd vdd vss benzol_slice
xs2 x z en vdd vdd vss benzol_slice
xs3 x z en vdd vdd vss benzol_slice

* restoring chain
xchain z en a b ckr vdd vss benzol_chain

* C1, x to ground, top plate on x
xc1a x vss cap_cmim w=40.77u l=40.77u mm_ok=1        $ 2.5 pF unit, as the measurement
xc1b x vss cap_cmim w=40.77u l=40.77u mm_ok=1
xc1c x vss cap_cmim w=40.77u l=40.77u mm_ok=1
xc1d x vss cap_cmim w=40.77u l=40.77u mm_ok=1

* C2, x to the kick node, bottom plate on b
xc2a x b cap_cmim w=40.77u l=40.77u mm_ok=1
xc2b x b cap_cmim w=40.77u l=40.77u mm_ok=1
xc2c x b cap_cmim w=40.77u l=40.77u mm_ok=1
xc2d x b cap_cmim w=40.77u l=40.77u mm_ok=1

* pin dummy
xcpin x vss cap_cmim w=25.765u l=25.765u mm_ok=1     $ 1 pF, the SX pin load

* R_ref, 2x2 Ru: the test string's C/3 load and C/6 edge injection
xrr1 x m1 vss rhigh w=3u l=182.4u                    $ Ru = 83.9 kOhm typ, R_ref = Ru
xrr2 m1 f vss rhigh w=3u l=182.4u
xrr3 x m2 vss rhigh w=3u l=182.4u
xrr4 m2 f vss rhigh w=3u l=182.4u

* four drivers in parallel: Ron/4 against the string's Ron, so the test ratio stays 4
xdr1 a vdd f vdd vss benzol_hvdrv
xdr2 a vdd f vdd vss benzol_hvdrv
xdr3 a vdd f vdd vss benzol_hvdrv
xdr4 a vdd f vdd vss benzol_hvdrv

* estimated wire loads, as the measurement
cwx x vss 20f
cwz z vss 0.5f
cwa a vss 10f
cwb b vss 10f
cwck ckr vss 20f
.ends benzol_oscr
