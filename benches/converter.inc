* Whole converter: core, logic, pin drivers and the sensor pins' loads (part = 0)
* The deck sets n_window, tm_level and sl_level (0 or 1), and t_start, and connects a sensor from sd to sx
* inside .if (part == 0)
* The supply and the static pins ramp up from 0 V over t_up, and every pulse comes t_up later: the operating
* point is then the trivial one at 0 V (at slow, -40 C, the one at full supply did not converge, doc/failures.md)
* Block runs in the same deck (alterparam part, then reset): part = 1 is the measurement oscillator alone
* with a sensor of rblk, part = 2 the reference oscillator alone; each has the converter's pin and wire
* loads, and EN rises when the logic would raise it
.param t_up=1u
.param part=0 rblk=1e6 sl_step_at=1
.csparam t_en={t_up + t_start + 1n}
.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.include $ROOT/spice/benzol_core.sp
.include $ROOT/benches/logic.inc

vdd vdd 0 pwl(0 0 {t_up} {vdd})

.if (part == 0)
xcore vdd 0 sx sd tm sl0 sl1 sl2 en ckm ckr benzol_core
xlogic ckm ckr rst_n start n3 n2 n1 n0 tm sl2 sl1 sl0 en count prev nc done ovf dvalid vdd benzol_logic
.endif
.if (part == 1)
xoscm sx sd bm sm tm sl0 sl1 sl2 en ckm vdd 0 benzol_oscm
rblk sd sx {rblk}
* the array with its reference side idle
xarray sx bm sm xr br fr 0 benzol_array
rbr br 0 1
rfr fr 0 1
.endif
.if (part == 2)
xoscr xr br fr en ckr vdd 0 benzol_oscr
* the array with its measurement side idle
xarray sx bm sm xr br fr 0 benzol_array
rbm bm 0 1
rsm sm 0 1
rsx sx 0 1
.endif

* Sensor pins; cpin_sx moves the SX load for the pin-load runs of the test mode
.param cpin_sx=1p
.if (part != 2)
csx sx 0 {cpin_sx}
csd sd 0 1p
.endif

* Logic inputs and clock wires
.if (part != 2)
cckm ckm 0 5f
.endif
.if (part != 1)
cckr ckr 0 5f
.endif
cen en 0 5f

* EN of the block runs, as the logic's bridge drives it
.if (part != 0)
ven en 0 pwl(0 0 {t_up + t_start + 1n} 0 {t_up + t_start + 1.2n} {vdd})
.endif

* Static pins through 1 kOhm with 1 ns edges
.if (part == 0)
* RST_N and START pulse once at the start so that the logic sees both edges of its reset
vrst rst_src 0 pwl(0 0 {t_up + 1n} 0 {t_up + 2n} {vdd} {t_up + 5n} {vdd} {t_up + 6n} 0 {t_up + 100n} 0 {t_up + 101n} {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 {t_up + 1n} 0 {t_up + 2n} {vdd} {t_up + 5n} {vdd} {t_up + 6n} 0 {t_up + t_start} 0 {t_up + t_start + 1n} {vdd})
rstart start_src start 1k
vn3 n3_src 0 pwl(0 0 {t_up} {vdd * (floor(n_window / 8) - 2 * floor(n_window / 16))})
rn3 n3_src n3 1k
vn2 n2_src 0 pwl(0 0 {t_up} {vdd * (floor(n_window / 4) - 2 * floor(n_window / 8))})
rn2 n2_src n2 1k
vn1 n1_src 0 pwl(0 0 {t_up} {vdd * (floor(n_window / 2) - 2 * floor(n_window / 4))})
rn1 n1_src n1 1k
vn0 n0_src 0 pwl(0 0 {t_up} {vdd * (n_window - 2 * floor(n_window / 2))})
rn0 n0_src n0 1k
.endif
.if (part != 2)
vtm tm_src 0 pwl(0 0 {t_up} {vdd * tm_level})
rtm tm_src tm 1k
* sl_step_at: SL flips at that time after t_up (the host deck); by default long after every run's end
vsl sl_src 0 pwl(0 0 {t_up} {vdd * sl_level} {t_up + sl_step_at} {vdd * sl_level} {t_up + sl_step_at + 1n} {vdd * (1 - sl_level)})
rsl0 sl_src sl0 1k
rsl1 sl_src sl1 1k
rsl2 sl_src sl2 1k
.endif
