Interface current of the core at 1 MOhm, all slices on and one slice on, sensor current excluded
* Averaged over two whole measurement periods (rising CKM edges 3 to 5, after the start).
* The sensor's share is the current from A into the sensor while A is high.
* The slices' share follows from the difference of the two runs: three measurement slices.
* The logic is not in this deck: its share comes from the flow's power figure.

.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.include $ROOT/spice/benzol_core.sp
.csparam vddc={vdd}
.param sl_on=1

* supply
vdd vdd 0 {vdd}

* enable and static pins through 1 kOhm, 1 ns edges
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 {vdd*sl_on}
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* sensor with its pin loads, through a 0 V source that reads its current
vsen sd sdi 0
rsens sdi sx 1meg
csx sx 0 1p
csd sd 0 1p
cckm ckm 0 5f
cckr ckr 0 5f

xcore vdd 0 sx sd tm sl0 sl1 sl2 en ckm ckr benzol_core

* charge through the sensor while A is high
bqs 0 qs i=i(vsen)*(0.5+0.5*tanh(40*(v(sd)-{vdd/2})))
cqs qs 0 1
rqs qs 0 1t

* Steps are held to 5 ns: a longer step on a slow ramp can land where Z crosses the
* taper's threshold, where Newton then fails down to the smallest step (doc/failures.md).

.control
set num_threads=1
save ckm sd qs vdd#branch
set iq0 = 1e3
set iq1 = 1e3
foreach run 1 0
  alterparam sl_on=$run
  reset
  tran 10n 160u 0 5n
  let vh = $&vddc/2
  meas tran t3 when v(ckm)=vh rise=3
  meas tran t5 when v(ckm)=vh rise=5
  meas tran qdd integ vdd#branch from=t3 to=t5
  meas tran qs3 find v(qs) at=t3
  meas tran qs5 find v(qs) at=t5
  let tw = t5 - t3
  let iall = -qdd/tw*1e6
  let isen = (qs5 - qs3)/tw*1e6
  let iq = iall - isen
  let tper = tw/2*1e6
  echo "run sl_on=$run: period $&tper us, supply $&iall uA, sensor $&isen uA, interface $&iq uA"
  set iq$run = "$&iq"
end
let iq_all = $iq1
let iq_one = $iq0
let slice_each = (iq_all - iq_one)/3
let slices8 = 8*slice_each
echo "iq_all_ua = $&iq_all"
echo "iq_one_ua = $&iq_one"
echo "slice_each_ua = $&slice_each"
echo "slices8_ua = $&slices8"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
