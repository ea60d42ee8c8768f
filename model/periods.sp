* Model bench, block runs: measurement periods at 10 kOhm, 20 kOhm and 2 MOhm (four slices) for the
* fit, 10 kOhm and 20 kOhm with one slice for the one-slice delay law, 1 MOhm for the comparison,
* and the reference

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.csparam vddc={vdd}

* Each run holds only the oscillator that it measures (oscm_on, oscr_on), as the ratio bench;
* sl_on chooses four slices or one. Supply and SL ramp from 0 V, the enables come 10 ns later.
.param oscm_on=1 oscr_on=0 sl_on=1 t_up=2u
.csparam t_upc={t_up}

* supply
vdd vdd 0 pwl(0 0 {t_up} {vdd})

* enables and static pins through 1 kOhm, 1 ns edges
venm enm_s 0 pwl(0 0 {t_up + 10n} 0 {t_up + 11n} {vdd})
renm enm_s enm 1k
venr enr_s 0 pwl(0 0 {t_up + 10n} 0 {t_up + 11n} {vdd})
renr enr_s enr 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 pwl(0 0 {t_up} {vdd * sl_on})
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

.if (oscm_on == 1)
* sensor with its pin loads
rsens sd sx 20k
csx sx 0 1p
csd sd 0 1p
xoscm sx sd bm sm tm sl0 sl1 sl2 enm ckm vdd 0 benzol_oscm
.else
rbm bm 0 1
rsm sm 0 1
rsx sx 0 1
.endif

.if (oscr_on == 1)
xoscr xr br fr enr ckr vdd 0 benzol_oscr
.else
rbr br 0 1
rfr fr 0 1
.endif

xarray sx bm sm xr br fr 0 benzol_array

* Periods: the settle bench finds every period from the second on within 0.016 % of the final
* one, so the slow runs measure rise 2 to rise 3 and stop just after it; the 10 kOhm and 20 kOhm
* runs and the reference, which cost little, average rises 3 to 9, 3 to 7 and 3 to 5 (T_ref is
* 3.9 us at slow).
* One slice needs its own delay law (td_0 and g), which its two steep runs fix: the delay is a
* share of the period worth fitting only at the low end, and 10 kOhm against 20 kOhm halves the
* slope. Ctot is the four-slice fit's, since every slice input stays on X whatever SL is. The
* one-slice 10 kOhm run averages rises 3 to 6 and stops about a period later (from the one-slice
* 20 kOhm period), 11 CPU seconds at typical; rises 3 to 9 gave a period 1 ps shorter.
* Steps are held to 5 ns, the project's setting for these oscillators. Each figure is -1 when
* its run did not give it.
.control
set num_threads=1
let t10k = -1
let t20k = -1
let t20k_one = -1
let t10k_one = -1
let t1m = -1
let t2m = -1
let tref = -1
let x_max_2m = -1
let x_min_2m = -1
let iq_1m = -1
let half = vddc/2

* four slices, 20 kOhm
save v(ckm)
let tstop = t_upc + 4.5u
tran 2n $&tstop 0 2n
meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=7
if p > 0
  let t20k = p / 4
end

* four slices, 10 kOhm: the steepest crossing of the fit
alter rsens = 10k
save v(ckm)
let tstop = t_upc + 4u
tran 2n $&tstop 0 2n
let p = -1
meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=9
if p > 0
  let t10k = p / 6
end

* 2 MOhm: period and the swing of X over it
if t20k > 0
  alter rsens = 2meg
  save v(ckm) v(sx)
  let tstop = t_upc + 2.8 * 100 * t20k
  tran 10n $&tstop 0 5n
  meas tran ta when v(ckm)=$&half rise=2
  meas tran tb when v(ckm)=$&half rise=3
  if tb > ta
    let t2m = tb - ta
    meas tran xmax max v(sx) from=$&ta to=$&tb
    meas tran xmin min v(sx) from=$&ta to=$&tb
    let x_max_2m = xmax
    let x_min_2m = xmin
  end
end

* 1 MOhm: the compared period, and the supply current of the oscillator over it
if t20k > 0
  alter rsens = 1meg
  save v(ckm) i(vdd)
  let tstop = t_upc + 2.8 * 50 * t20k
  tran 10n $&tstop 0 5n
  meas tran ta when v(ckm)=$&half rise=2
  meas tran tb when v(ckm)=$&half rise=3
  if tb > ta
    let t1m = tb - ta
    meas tran ivdd avg i(vdd) from=$&ta to=$&tb
    let iq_1m = -ivdd
  end
end

* one slice, 20 kOhm
alterparam sl_on=0
reset
alter rsens = 20k
save v(ckm)
let tstop = t_upc + 4.5u
tran 2n $&tstop 0 2n
meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=7
if p > 0
  let t20k_one = p / 4
end

* one slice, 10 kOhm
if t20k_one > 0
  alter rsens = 10k
  save v(ckm)
  let tstop = t_upc + 3.4 * t20k_one
  tran 2n $&tstop 0 2n
  let p = -1
  meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=6
  if p > 0
    let t10k_one = p / 3
  end
end

* reference alone
alterparam oscm_on=0
alterparam oscr_on=1
reset
save v(ckr)
let tstop = t_upc + 24u
tran 10n $&tstop 0 5n
meas tran p trig v(ckr) val=$&half rise=3 targ v(ckr) val=$&half rise=5
if p > 0
  let tref = p / 2
end

echo "t_10k = $&t10k"
echo "t_20k = $&t20k"
echo "t_20k_one = $&t20k_one"
echo "t_10k_one = $&t10k_one"
echo "t_1m = $&t1m"
echo "t_2m = $&t2m"
echo "t_ref = $&tref"
echo "x_max_2m = $&x_max_2m"
echo "x_min_2m = $&x_min_2m"
echo "iq_1m = $&iq_1m"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
