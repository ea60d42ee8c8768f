* whole: the converter on transistors, two N = 2 windows at 1 MOhm and then 1.1 MOhm
.param n_window=2 tm_level=0 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

* Sensor: 1 MOhm, 1.1 MOhm from the first DONE on, which falls between the two windows
bsens sd sx i = v(sd, sx) / (1e6 * (1 + 0.1 * u(v(done) - vdd / 2)))

.tran 10n 950u 0 10n
.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default and was
* checked on the core alone against trtol=1 (doc/failures.md)
set xtrtol=7
save v(ckm) v(ckr) v(count) v(prev) v(nc) v(done)
let half = vddc / 2
* stop 1.5 us after DONE's second toggle; the .tran stop time is only a bound
stop when v(done) > $&half
run
delete all
stop when v(done) < $&half
resume
delete all
let t_end = time[length(time) - 1] + 1.5u
stop when time > $&t_end
resume

* Results after each DONE toggle
meas tran t_done1 when v(done)=half rise=1
meas tran t_done2 when v(done)=half fall=1
let t_read1 = t_done1 + 1u
let t_read2 = t_done2 + 1u
meas tran count1 find v(count) at=$&t_read1
meas tran count2 find v(count) at=$&t_read2
meas tran prev2 find v(prev) at=$&t_read2
meas tran nc2 find v(nc) at=$&t_read2

* Block periods over the four measurement periods before each DONE, and the reference over 40
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
let t_from1 = t_done1 - 5.5 * t_rough
let t_from2 = t_done2 - 6.1 * t_rough
meas tran t1a when v(ckm)=half rise=1 td=$&t_from1
meas tran t1b when v(ckm)=half rise=5 td=$&t_from1
meas tran t2a when v(ckm)=half rise=1 td=$&t_from2
meas tran t2b when v(ckm)=half rise=5 td=$&t_from2
meas tran tra when v(ckr)=half rise=1 td=$&t_from1
meas tran trb when v(ckr)=half rise=41 td=$&t_from1
let t_meas1 = (t1b - t1a) / 4
let t_meas2 = (t2b - t2a) / 4
let t_ref = (trb - tra) / 40

let expected1 = 4 * t_meas1 / t_ref
let expected2 = 4 * t_meas2 / t_ref
let err1 = floor(count1 + 0.5) - expected1
let err2 = floor(count2 + 0.5) - expected2
let held = 0
if abs(floor(prev2 + 0.5) - floor(count1 + 0.5)) < 0.5
  let held = 1
end
let t_meas_us = t_meas1 * 1e6
let t_ref_us = t_ref * 1e6
echo "t_meas_us = $&t_meas_us"
echo "t_ref_us = $&t_ref_us"
echo "count1 = $&count1"
echo "expected1 = $&expected1"
echo "count2 = $&count2"
echo "expected2 = $&expected2"
echo "nc = $&nc2"
echo "err1 = $&err1"
echo "err2 = $&err2"
echo "held = $&held"
.endc
.end
