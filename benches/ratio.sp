* Period ratio of the measurement oscillator, 20 kOhm to 2 MOhm, and the reference period

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.csparam vddc={vdd}

* supply
vdd vdd 0 {vdd}

* enables and static pins through 1 kOhm, 1 ns edges
venm enm_s 0 pwl(0 0 10n 0 11n {vdd})
renm enm_s enm 1k
venr enr_s 0 0
renr enr_s enr 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 {vdd}
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* sensor with its pin loads
rsens sd sx 20k
csx sx 0 1p
csd sd 0 1p

* oscillators
xoscm sx sd tm sl0 sl1 sl2 enm ckm vdd 0 benzol_oscm
xoscr enr ckr vdd 0 benzol_oscr

* Each run measures from the third rising clock edge, after the start has settled.
* Steps are held to 10 ns: a longer step on a slow ramp can land inside the kick's
* regeneration, where Newton then fails down to the smallest step.
.control
set num_threads=1
save v(ckm) v(ckr)
set t20k = -1
set t1m = -1
set t2m = -1
set t20k_one = -1
set t2m_one = -1
set tref = -1

* four slices
tran 2n 4.5u
let p = -1
meas tran p trig v(ckm) val=$&vddc/2 rise=3 targ v(ckm) val=$&vddc/2 rise=7
if p > 0
  set t20k = "$&p"
end
alter rsens = 1e6
tran 10n 160u
let p = -1
meas tran p trig v(ckm) val=$&vddc/2 rise=3 targ v(ckm) val=$&vddc/2 rise=5
if p > 0
  set t1m = "$&p"
end
alter rsens = 2e6
tran 10n 300u
let p = -1
meas tran p trig v(ckm) val=$&vddc/2 rise=3 targ v(ckm) val=$&vddc/2 rise=5
if p > 0
  set t2m = "$&p"
end

* one slice
alter vsl dc = 0
tran 10n 300u
let p = -1
meas tran p trig v(ckm) val=$&vddc/2 rise=3 targ v(ckm) val=$&vddc/2 rise=5
if p > 0
  set t2m_one = "$&p"
end
alter rsens = 20e3
tran 2n 4.5u
let p = -1
meas tran p trig v(ckm) val=$&vddc/2 rise=3 targ v(ckm) val=$&vddc/2 rise=7
if p > 0
  set t20k_one = "$&p"
end

* reference alone
alter @venm[pwl] = [ 0 0 1 0 ]
alter @venr[pwl] = [ 0 0 10n 0 11n $&vddc ]
tran 10n 30u
let p = -1
meas tran p trig v(ckr) val=$&vddc/2 rise=3 targ v(ckr) val=$&vddc/2 rise=7
if p > 0
  set tref = "$&p"
end

* figures, each -1 when a period it needs is missing
let t20k = $t20k / 4
let t1m = $t1m / 2
let t2m = $t2m / 2
let t20k_one = $t20k_one / 4
let t2m_one = $t2m_one / 2
let tref = $tref / 4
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
.endc
.end
