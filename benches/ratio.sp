* Period ratio of the measurement oscillator, 20 kOhm to 2 MOhm, and the reference period

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.csparam vddc={vdd}

* Each run holds only the oscillator that it measures: the other one, switched off, would
* only cost device evaluations. oscm_on and oscr_on choose them, sl_on the slices (alterparam,
* then reset); the sensor changes by alter.
* The supply and SL ramp up from 0 V over t_up and the enables come 10 ns later, so that every
* run's operating point is the one at 0 V: at full supply, the operating point of the 2 MOhm run
* at slow converged only through the transient fallback (doc/failures.md). With a 1 us ramp
* the one-slice 2 MOhm run at slow stopped with 'timestep too small' at its first crossing.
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
* idle measurement side of the array
rbm bm 0 1
rsm sm 0 1
rsx sx 0 1
.endif

.if (oscr_on == 1)
xoscr xr br fr enr ckr vdd 0 benzol_oscr
.else
* idle reference side of the array
rbr br 0 1
rfr fr 0 1
.endif

* both oscillators' passives
xarray sx bm sm xr br fr 0 benzol_array

* Each run measures from the third rising clock edge, after the start has settled
* (the settle bench: within 0.01 % from the fifth period on at every corner).
* Steps are held to 5 ns: a longer step on a slow ramp can land where Z crosses the
* taper's threshold, where Newton then fails down to the smallest step (doc/failures.md).
* The 1 and 2 MOhm runs stop half a period after the edge they need, from the
* 20 kOhm period (T is nearly proportional to R).
.control
set num_threads=1
let t20k = -1
let t1m = -1
let t2m = -1
let t20k_one = -1
let t2m_one = -1
let tref = -1
let half = vddc/2

* four slices
save v(ckm)
let tstop = t_upc + 4.5u
tran 2n $&tstop 0 2n
let p = -1
meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=7
if p > 0
  let t20k = p / 4
end
if t20k > 0
  alter rsens = 1meg
  let tstop = t_upc + 5.5 * 50 * t20k
  tran 10n $&tstop 0 5n
  let p = -1
  meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=5
  if p > 0
    let t1m = p / 2
  end
  alter rsens = 2meg
  let tstop = t_upc + 5.5 * 100 * t20k
  tran 10n $&tstop 0 5n
  let p = -1
  meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=5
  if p > 0
    let t2m = p / 2
  end
end

* one slice
alterparam sl_on=0
reset
save v(ckm)
let tstop = t_upc + 4.5u
tran 2n $&tstop 0 2n
let p = -1
meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=7
if p > 0
  let t20k_one = p / 4
end
if t20k_one > 0
  alter rsens = 2meg
  let tstop = t_upc + 5.5 * 100 * t20k_one
  tran 10n $&tstop 0 5n
  let p = -1
  meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=5
  if p > 0
    let t2m_one = p / 2
  end
end

* reference alone
alterparam oscm_on=0
alterparam oscr_on=1
reset
save v(ckr)
let tstop = t_upc + 32u
tran 10n $&tstop 0 5n
let p = -1
meas tran p trig v(ckr) val=$&half rise=3 targ v(ckr) val=$&half rise=6
if p > 0
  let tref = p / 3
end

* figures, each -1 when a period it needs is missing
let ratio = -1
let ratio_one_slice = -1
let meas_over_ref = -1
let offset_20k_ns = -1
if t20k > 0 and t2m > 0
  let ratio = t2m / t20k
  let offset_20k_ns = (t20k - t2m / 100) * 1e9
end
if t20k_one > 0 and t2m_one > 0
  let ratio_one_slice = t2m_one / t20k_one
end
if t1m > 0 and tref > 0
  let meas_over_ref = t1m / tref
end
let t_meas_1m_us = t1m * 1e6
let t_ref_us = tref * 1e6
echo "ratio = $&ratio"
echo "ratio_one_slice = $&ratio_one_slice"
echo "meas_over_ref = $&meas_over_ref"
echo "offset_20k_ns = $&offset_20k_ns"
echo "t_meas_1m_us = $&t_meas_1m_us"
echo "t_ref_us = $&t_ref_us"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
