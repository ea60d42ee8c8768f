Start-up from EN: period errors after EN, and X with the sensor open
* Runs: measurement oscillator at 10 kOhm and 1 MOhm (four slices), reference oscillator,
* then the measurement oscillator with SX open: from X at VDD, and after running at 1 MOhm,
* the sensor opening and EN low for 4 us. Periods are counted from EN: period 1 ends at the
* first rising clock edge. The final period is the mean of the last periods of a run.
* The supply and SL ramp up from 0 V over t_up and EN comes t_en0 later, so that every run's
* operating point is the one at 0 V: at full supply, with EN low, the operating point of the
* measurement oscillator at slow does not converge (doc/failures.md).

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.csparam vddc={vdd}
.param rs=10k enm_on=1 enr_on=0 oscm_on=1 oscr_on=0 t_up=2u t_en0=10n
* sensor open from t_open, EN low from t_off to t_on (the restart run only)
.param t_open=1 t_off=2 t_on=3
* X pulled to VDD until t_pull (the open start only)
.param x_pull=0 t_pull=0

* supply
vdd vdd 0 pwl(0 0 {t_up} {vdd})

* enables and static pins through 1 kOhm, 1 ns edges
venm enm_s 0 pwl(0 0 {t_up + t_en0} 0 {t_up + t_en0 + 1n} {vdd*enm_on} {t_off} {vdd*enm_on} {t_off + 1n} 0 {t_on} 0 {t_on + 1n} {vdd*enm_on})
renm enm_s enm 1k
venr enr_s 0 pwl(0 0 {t_up + t_en0} 0 {t_up + t_en0 + 1n} {vdd*enr_on})
renr enr_s enr 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 pwl(0 0 {t_up} {vdd})
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* Each run holds only the oscillator that it measures (oscm_on, oscr_on): the other one,
* switched off, would only cost device evaluations.
.if (oscm_on == 1)
* sensor with its pin loads; its conductance falls to 1e-13 S over 10 ns from t_open
vopen ro 0 pwl(0 0 {t_open} 0 {t_open + 10n} 1)
bsens sd sx i = v(sd, sx) * ((1 - v(ro)) / {rs} + 1e-13 * v(ro))
* the open start's bench pull-up: 10 kOhm from X to VDD, off over 10 ns from t_pull
vpull rp 0 pwl(0 0 {t_pull} 0 {t_pull + 10n} 1)
bpull vdd sx i = {x_pull} * v(vdd, sx) * (1 - v(rp)) / 10k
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

* Steps are held to 5 ns or less: a longer step can end inside the switching of the chain's front,
* where Newton then fails down to the smallest step (doc/failures.md).

.control
set num_threads=1
set err0 = 1e3
set err1 = 1e3
set err2 = 1e3
* errors of periods 1 to 5 against the final period, in %, by run
let pe = vector(15)
let pe = pe + 1e3
* time of X's peak in period 3 of the 1 MOhm run, for the restart run
let t_peak = -1

foreach run 0 1 2
  if $run = 0
    alterparam rs=10k
    alterparam enm_on=1
    alterparam enr_on=0
    alterparam oscm_on=1
    alterparam oscr_on=0
    set tstop = 8u
    set tstep = 2n
    set nf = 5
  end
  if $run = 1
    alterparam rs=1meg
    alterparam enm_on=1
    alterparam enr_on=0
    alterparam oscm_on=1
    alterparam oscr_on=0
    set tstop = 262u
    set tstep = 5n
    set nf = 3
  end
  if $run = 2
    alterparam rs=1meg
    alterparam enm_on=0
    alterparam enr_on=1
    alterparam oscm_on=0
    alterparam oscr_on=1
    set tstop = 52u
    set tstep = 5n
    set nf = 3
  end
  reset
  if $run = 2
    save ckr enr
  end
  if $run = 0
    save ckm enm
  end
  if $run = 1
    save ckm enm sx
  end
  tran $tstep $tstop 0 $tstep
  let vh = $&vddc/2
  if $run = 2
      meas tran ten when v(enr)=vh rise=1
  else
    meas tran ten when v(enm)=vh rise=1
  end
  * rising clock edges up to the last one, so that no measure fails
  if $run = 2
    meas tran tlast when v(ckr)=vh rise=LAST
  else
    meas tran tlast when v(ckm)=vh rise=LAST
  end
  let te = vector(200)
  let te[0] = ten
  let tk = 0
  let k = 0
  while tk < tlast
    let k = k + 1
    if $run = 2
      meas tran tk when v(ckr)=vh rise=$&k
    else
      meas tran tk when v(ckm)=vh rise=$&k
    end
    let te[k] = tk
  end
  let nr = k
  * final period, the errors of periods 1 to 5, then the worst error from period 5 on
  let nf = $nf
  let worst = 1e3
  if nr >= nf + 5
    let tfin = (te[nr] - te[nr - nf])/nf
    let k = 1
    while k <= 5
      let idx = 5 * $run + k - 1
      let pe[idx] = (te[k] - te[k - 1] - tfin)/tfin*100
      let k = k + 1
    end
    let worst = 0
    let k = 5
    while k <= nr
      let e = abs(te[k] - te[k - 1] - tfin)/tfin*100
      if e > worst
        let worst = e
      end
      let k = k + 1
    end
    let tfin_ns = tfin*1e9
    echo "run $run: $&nr edges, final period $&tfin_ns ns, worst from 5 on $&worst %"
  end
  if $run = 1
    if nr >= 3
      let t2 = te[2]
      let t3 = te[3]
      meas tran tpk max_at v(sx) from=$&t2 to=$&t3
      let t_peak = tpk
    end
  end
  set err$run = "$&worst"
end

* SX open, X at VDD when EN rises: the highest that an open X floats to (the operating point with
* EN low puts it 8 mV below VDD at typ and 4 mV at fast, and does not converge at slow). X is
* pulled to VDD until 2 us after the ramp, EN rises 1 us later, B is held until X has been seen low
alterparam rs=1e13
alterparam enm_on=1
alterparam enr_on=0
alterparam oscm_on=1
alterparam oscr_on=0
alterparam x_pull=1
alterparam t_pull=4u
alterparam t_en0=3u
reset
save sx
tran 2n 7u 0 2n
meas tran x_start find v(sx) at=5u
meas tran x_max max v(sx) from=5u to=7u
let x_over = x_max - vddc
set x_start = "$&x_start"
set x_max = "$&x_max"
set x_over_open = "$&x_over"
alterparam x_pull=0
alterparam t_en0=10n

* SX opening while running: 1 MOhm for two periods, the sensor opens 0.1 us after X's
* peak in period 3 (B high, X near the top of its swing), EN goes low 1 us later for 4 us,
* then X is watched for 20 us after EN rises again
let x_max_restart = 1e3
let x_over_restart = 1e3
if t_peak > 0
  let t_open = t_peak + 0.1u
  let t_off = t_open + 1u
  let t_on = t_off + 4u
  let t_stop = t_on + 20u
  set t_open = "$&t_open"
  set t_off = "$&t_off"
  set t_on = "$&t_on"
  set t_stop = "$&t_stop"
  alterparam rs=1meg
  alterparam t_open=$t_open
  alterparam t_off=$t_off
  alterparam t_on=$t_on
  reset
  save sx enm
  tran 5n $t_stop 0 5n
  let vh = $&vddc/2
  meas tran x_at_open find v(sx) at=$t_open
  meas tran x_at_on find v(sx) at=$t_on
  meas tran t_en2 when v(enm)=vh rise=2
  meas tran x_max2 max v(sx) from=$&t_en2 to=$t_stop
  let x_max_restart = x_max2
  let x_over_restart = x_max2 - vddc
  echo "restart: sensor open at $t_open s with X = $&x_at_open V, X = $&x_at_on V when EN rises again"
end

let e0 = $err0
let e1 = $err1
let meas_err_pct = e0
if e1 > e0
  let meas_err_pct = e1
end
let x_open_over_vdd_v = $x_over_open
if x_over_restart > x_open_over_vdd_v
  let x_open_over_vdd_v = x_over_restart
end
let p = pe[0]
echo "meas_10k_p1_pct = $&p"
let p = pe[1]
echo "meas_10k_p2_pct = $&p"
let p = pe[2]
echo "meas_10k_p3_pct = $&p"
let p = pe[3]
echo "meas_10k_p4_pct = $&p"
let p = pe[4]
echo "meas_10k_p5_pct = $&p"
let p = pe[5]
echo "meas_1m_p1_pct = $&p"
let p = pe[6]
echo "meas_1m_p2_pct = $&p"
let p = pe[7]
echo "meas_1m_p3_pct = $&p"
let p = pe[8]
echo "meas_1m_p4_pct = $&p"
let p = pe[9]
echo "meas_1m_p5_pct = $&p"
let p = pe[10]
echo "ref_p1_pct = $&p"
let p = pe[11]
echo "ref_p2_pct = $&p"
let p = pe[12]
echo "ref_p3_pct = $&p"
let p = pe[13]
echo "ref_p4_pct = $&p"
let p = pe[14]
echo "ref_p5_pct = $&p"
echo "meas_err_10k_pct = $err0"
echo "meas_err_1m_pct = $err1"
echo "meas_err_pct = $&meas_err_pct"
echo "ref_err_pct = $err2"
echo "x_start_open = $x_start"
echo "x_max_open = $x_max"
echo "x_max_restart = $&x_max_restart"
echo "x_open_over_vdd_v = $&x_open_over_vdd_v"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
