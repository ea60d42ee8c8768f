* Measurement period against a capacitance Cs across the sensor, from SD to SX, at 10 kOhm and 1 MOhm

.include $ROOT/spice/benzol_oscm.sp
.csparam vddc={vdd}

* cs is set by alterparam for each run (0, 1 and 3 pF); sensor, pin loads and slices as in the
* ratio bench. Supply and SL ramp from 0 V, the enable comes 10 ns later.
.param cs=0 t_up=2u
.csparam t_upc={t_up}

* supply
vdd vdd 0 pwl(0 0 {t_up} {vdd})

* enable and static pins through 1 kOhm, 1 ns edges
venm enm_s 0 pwl(0 0 {t_up + 10n} 0 {t_up + 11n} {vdd})
renm enm_s enm 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 pwl(0 0 {t_up} {vdd})
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* sensor with its own capacitance and the pin loads
rsens sd sx 10k
ccs sd sx {cs}
csx sx 0 1p
csd sd 0 1p
xoscm sx sd bm sm tm sl0 sl1 sl2 enm ckm vdd 0 benzol_oscm

* idle reference side of the array
rbr br 0 1
rfr fr 0 1
xarray sx bm sm xr br fr 0 benzol_array

* Periods as the model bench takes them: at 10 kOhm the mean of rises 3 to 6, at 1 MOhm rise 2
* to rise 3 (the settle bench puts every period from the second on within 0.016 % of the final
* one), each run stopping about a period after the edge it needs. Steps are held to 5 ns, 2 ns
* at 10 kOhm, as in the model bench.
.control
set num_threads=1
let half = vddc/2
let t_10k = vector(3)
let t_1m = vector(3)
let index = 0

foreach value 0 1p 3p
  alterparam cs = $value
  reset

  alter rsens = 10k
  save v(ckm)
  let tstop = t_upc + 2.2u
  tran 2n $&tstop 0 2n
  meas tran p trig v(ckm) val=$&half rise=3 targ v(ckm) val=$&half rise=6
  let t_10k[index] = p / 3

  alter rsens = 1meg
  save v(ckm)
  let tstop = t_upc + 2.8 * 100 * t_10k[index]
  tran 10n $&tstop 0 5n
  meas tran ta when v(ckm)=$&half rise=2
  meas tran tb when v(ckm)=$&half rise=3
  let t_1m[index] = tb - ta

  let index = index + 1
end

* periods, their change from Cs = 0, and how far the 1 MOhm change departs from the 10 kOhm one
* (the part that a baseline ratio of two resistances does not cancel)
let t_10k_0p_ns = t_10k[0] * 1e9
let t_10k_1p_ns = t_10k[1] * 1e9
let t_10k_3p_ns = t_10k[2] * 1e9
let t_1m_0p_us = t_1m[0] * 1e6
let t_1m_1p_us = t_1m[1] * 1e6
let t_1m_3p_us = t_1m[2] * 1e6
let shift_10k_1p_pct = 100 * (t_10k[1] / t_10k[0] - 1)
let shift_10k_3p_pct = 100 * (t_10k[2] / t_10k[0] - 1)
let shift_1m_1p_pct = 100 * (t_1m[1] / t_1m[0] - 1)
let shift_1m_3p_pct = 100 * (t_1m[2] / t_1m[0] - 1)
let sens_10k_pct_per_pf = shift_10k_3p_pct / 3
let sens_1m_pct_per_pf = shift_1m_3p_pct / 3
let spread_3p_pct = 100 * ((t_1m[2] / t_10k[2]) / (t_1m[0] / t_10k[0]) - 1)
echo "t_10k_0p_ns = $&t_10k_0p_ns"
echo "t_10k_1p_ns = $&t_10k_1p_ns"
echo "t_10k_3p_ns = $&t_10k_3p_ns"
echo "t_1m_0p_us = $&t_1m_0p_us"
echo "t_1m_1p_us = $&t_1m_1p_us"
echo "t_1m_3p_us = $&t_1m_3p_us"
echo "shift_10k_1p_pct = $&shift_10k_1p_pct"
echo "shift_10k_3p_pct = $&shift_10k_3p_pct"
echo "shift_1m_1p_pct = $&shift_1m_1p_pct"
echo "shift_1m_3p_pct = $&shift_1m_3p_pct"
echo "sens_10k_pct_per_pf = $&sens_10k_pct_per_pf"
echo "sens_1m_pct_per_pf = $&sens_1m_pct_per_pf"
echo "spread_3p_pct = $&spread_3p_pct"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
