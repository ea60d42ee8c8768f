* whole: the converter on transistors, two N = 2 windows at 1 MOhm and then 1.1 MOhm, against block runs
.param n_window=2 tm_level=0 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

.if (part == 0)
* Sensor: 1 MOhm, 1.1 MOhm from the first DONE on, which falls between the two windows
bsens sd sx i = v(sd, sx) / (1e6 * (1 + 0.1 * u(v(done) - vdd / 2)))
.endif

.tran 10n 950u 0 5n
.control
save v(ckm) v(ckr) v(count) v(prev) v(nc) v(done)
set toggles = 2
.include $ROOT/benches/converter_run.inc

* Results after each DONE toggle
meas tran t_done1 when v(done)=half rise=1
meas tran t_done2 when v(done)=half fall=1
let t_read1 = t_done1 + 1u
let t_read2 = t_done2 + 1u
meas tran count1 find v(count) at=$&t_read1
meas tran count2 find v(count) at=$&t_read2
meas tran prev2 find v(prev) at=$&t_read2
meas tran nc2 find v(nc) at=$&t_read2
let held = 0
if abs(floor(prev2 + 0.5) - floor(count1 + 0.5)) < 0.5
  let held = 1
end
set count1 = "$&count1"
set count2 = "$&count2"
set nc2 = "$&nc2"
set held = "$&held"

* Same-run periods, a diagnostic: the four measurement periods and 40 reference periods before
* each DONE (the 1.1 MOhm window from 6.1 periods of 1 MOhm before its DONE)
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
set nm = 4
set nr = 40
let t_done = t_done1
let t_from = t_done1 - 5.5 * t_rough
.include $ROOT/benches/run_periods.inc
let t_meas1 = t_meas_run
let t_ref1 = t_ref_run
let t_done = t_done2
let t_from = t_done2 - 6.1 * t_rough
.include $ROOT/benches/run_periods.inc
let t_meas2 = t_meas_run
let t_ref2 = t_ref_run
let err1_same_run = floor(count1 + 0.5) - 4 * t_meas1 / t_ref1
let err2_same_run = floor(count2 + 0.5) - 4 * t_meas2 / t_ref2
set t_meas1_run = "$&t_meas1"
set t_meas2_run = "$&t_meas2"
set t_ref_run = "$&t_ref1"
set t_ref2_run = "$&t_ref2"
set err1_same_run = "$&err1_same_run"
set err2_same_run = "$&err2_same_run"

* Block runs: the measurement oscillator alone at 1 MOhm and at 1.1 MOhm, the reference alone
set part = 1
set rblk = 1e6
set t_guess = $t_meas1_run
.include $ROOT/benches/block_period.inc
set t_meas1_block = $t_block
set rblk = 1.1e6
set t_guess = $t_meas2_run
.include $ROOT/benches/block_period.inc
set t_meas2_block = $t_block
set part = 2
set t_guess = $t_ref_run
.include $ROOT/benches/block_period.inc
set t_ref_block = $t_block

* Window errors against the block periods; a missing edge (a period of -1) puts them far out
let expected1 = 4 * $t_meas1_block / $t_ref_block
let expected2 = 4 * $t_meas2_block / $t_ref_block
let err1 = floor($count1 + 0.5) - expected1
let err2 = floor($count2 + 0.5) - expected2
let t_meas1_block_us = $t_meas1_block * 1e6
let t_meas2_block_us = $t_meas2_block * 1e6
let t_ref_block_us = $t_ref_block * 1e6
let t_meas1_run_us = $t_meas1_run * 1e6
let t_meas2_run_us = $t_meas2_run * 1e6
let t_ref_run_us = $t_ref_run * 1e6
let t_ref2_run_us = $t_ref2_run * 1e6
echo "t_meas1_block_us = $&t_meas1_block_us"
echo "t_meas2_block_us = $&t_meas2_block_us"
echo "t_ref_block_us = $&t_ref_block_us"
echo "t_meas1_run_us = $&t_meas1_run_us"
echo "t_meas2_run_us = $&t_meas2_run_us"
echo "t_ref_run_us = $&t_ref_run_us"
echo "t_ref2_run_us = $&t_ref2_run_us"
echo "count1 = $count1"
echo "expected1 = $&expected1"
echo "count2 = $count2"
echo "expected2 = $&expected2"
echo "nc = $nc2"
echo "err1 = $&err1"
echo "err2 = $&err2"
echo "err1_same_run = $err1_same_run"
echo "err2_same_run = $err2_same_run"
echo "held = $held"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
