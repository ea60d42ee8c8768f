* whole10k: the converter on transistors at 10 kOhm, N = 8, against block runs
.param n_window=8 tm_level=0 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

.if (part == 0)
rsensor sd sx 10k
.endif

.tran 1n 150u 0 5n
.control
save v(ckm) v(ckr) v(count) v(done) v(nc)
set toggles = 1
.include $ROOT/benches/converter_run.inc

meas tran t_done when v(done)=half rise=1
let t_read = t_done + 1u
meas tran count find v(count) at=$&t_read
meas tran nc_taken find v(nc) at=$&t_read
set count = "$&count"
set nc_taken = "$&nc_taken"

* Same-run periods, a diagnostic: 200 measurement periods and 20 reference periods before DONE
meas tran t_rough trig v(ckm) val=half rise=10 targ v(ckm) val=half rise=20
set nm = 200
set nr = 20
let t_from = t_done - 23 * t_rough
.include $ROOT/benches/run_periods.inc
let err_same_run = floor(count + 0.5) - 256 * t_meas_run / t_ref_run
set t_meas_run = "$&t_meas_run"
set t_ref_run = "$&t_ref_run"
set err_same_run = "$&err_same_run"

* Block runs: the measurement oscillator alone at 10 kOhm, the reference alone
set part = 1
set rblk = 1e4
set t_guess = $t_meas_run
.include $ROOT/benches/block_period.inc
set t_meas_block = $t_block
set part = 2
set t_guess = $t_ref_run
.include $ROOT/benches/block_period.inc
set t_ref_block = $t_block

* Window error against the block periods; a missing edge (a period of -1) puts it far out
let expected = 256 * $t_meas_block / $t_ref_block
let err = floor($count + 0.5) - expected
let t_meas_block_ns = $t_meas_block * 1e9
let t_ref_block_us = $t_ref_block * 1e6
let t_meas_run_ns = $t_meas_run * 1e9
let t_ref_run_us = $t_ref_run * 1e6
echo "t_meas_block_ns = $&t_meas_block_ns"
echo "t_ref_block_us = $&t_ref_block_us"
echo "t_meas_run_ns = $&t_meas_run_ns"
echo "t_ref_run_us = $&t_ref_run_us"
echo "count = $count"
echo "expected = $&expected"
echo "nc = $nc_taken"
echo "err = $&err"
echo "err_same_run = $err_same_run"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
