* benzol_oscr: reference oscillator; x, b and f (R_ref's driven end) are on benzol_array
.subckt benzol_oscr x b f en ckr vdd vss

* threshold, four slices always on
xs0 x z en vdd vdd vss benzol_slice
xs1 x z en vdd vdd vss benzol_slice
xs2 x z en vdd vdd vss benzol_slice
xs3 x z en vdd vdd vss benzol_slice

* restoring chain
xchain z en a b ckr vdd vss benzol_chain

* one driver of four units in parallel: Ron/4 against the string's one unit, so the test ratio stays 4
xdr a vdd f vdd vss benzol_hvdrv units=4                $ the unit's devices at m=4: 36 fewer device evaluations than four instances

* estimated wire loads outside the drawn array, as the measurement
cwx x vss 10f
cwz z vss 0.5f
cwa a vss 10f
cwb b vss 5f
cwck ckr vss 20f
.ends benzol_oscr
