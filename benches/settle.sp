Start-up from EN: period error from the fifth period on, and X with the sensor open
* Runs: measurement oscillator at 10 kOhm and 1 MOhm (four slices), reference oscillator,
* then the measurement oscillator with SX open. Periods are counted from EN: period 1 ends
* at the first rising clock edge. The final period is the mean of the last periods of a run.

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.csparam vddc={vdd}
.param rs=10k enm_on=1 enr_on=0 oscm_on=1 oscr_on=0

* supply
vdd vdd 0 {vdd}

* enables and static pins through 1 kOhm, 1 ns edges
venm enm_s 0 pwl(0 0 10n 0 11n {vdd*enm_on})
renm enm_s enm 1k
venr enr_s 0 pwl(0 0 10n 0 11n {vdd*enr_on})
renr enr_s enr 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 {vdd}
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* Each run holds only the oscillator that it measures (oscm_on, oscr_on): the other one,
* switched off, would only cost device evaluations.
.if (oscm_on == 1)
* sensor with its pin loads
rsens sd sx {rs}
csx sx 0 1p
csd sd 0 1p
xoscm sx sd tm sl0 sl1 sl2 enm ckm vdd 0 benzol_oscm
.endif
.if (oscr_on == 1)
xoscr enr ckr vdd 0 benzol_oscr
.endif

* Steps are held to 10 ns or less: a longer step on a slow ramp can land inside the kick's
* regeneration, where Newton then fails down to the smallest step (doc/failures.md).

.control
set num_threads=1
set err0 = 1e3
set err1 = 1e3
set err2 = 1e3

foreach run 0 1 2
  if $run = 0
    alterparam rs=10k
    alterparam enm_on=1
    alterparam enr_on=0
    alterparam oscm_on=1
    alterparam oscr_on=0
    set tstop = 6u
    set tstep = 2n
    set nf = 5
  end
  if $run = 1
    alterparam rs=1meg
    alterparam enm_on=1
    alterparam enr_on=0
    alterparam oscm_on=1
    alterparam oscr_on=0
    set tstop = 260u
    set tstep = 10n
    set nf = 3
  end
  if $run = 2
    alterparam rs=1meg
    alterparam enm_on=0
    alterparam enr_on=1
    alterparam oscm_on=0
    alterparam oscr_on=1
    set tstop = 50u
    set tstep = 10n
    set nf = 3
  end
  reset
  if $run = 2
    save ckr enr
  else
    save ckm enm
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
  * final period, then the worst error from period 5 on
  let nf = $nf
  let worst = 1e3
  if nr >= nf + 5
    let tfin = (te[nr] - te[nr - nf])/nf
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
    let p1 = (te[1] - te[0])*1e9
    let p2 = (te[2] - te[1])*1e9
    echo "run $run: $&nr edges, periods 1 and 2 $&p1 $&p2 ns, final $&tfin_ns ns, worst from 5 on $&worst %"
  end
  set err$run = "$&worst"
end

* SX open: X from where its leakage left it, B held until X has been seen low
alterparam rs=1e13
alterparam enm_on=1
alterparam enr_on=0
alterparam oscm_on=1
alterparam oscr_on=0
reset
save sx
tran 2n 2u
meas tran x_start find v(sx) at=9n
meas tran x_max max v(sx) from=10n to=2u

let e0 = $err0
let e1 = $err1
let meas_err_pct = e0
if e1 > e0
  let meas_err_pct = e1
end
echo "meas_err_10k_pct = $err0"
echo "meas_err_1m_pct = $err1"
echo "meas_err_pct = $&meas_err_pct"
echo "ref_err_pct = $err2"
echo "x_start_open = $&x_start"
echo "x_max_open = $&x_max"
.endc
.end
