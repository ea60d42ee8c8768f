* testmode: TM high, SL = 111, N = 5, the sensor open; the code reads four Ru against R_ref
.param n_window=5 tm_level=1 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

* No sensor: the pins keep their 1 pF loads

.tran 10n 1000u 0 5n
.control
save v(ckm) v(ckr) v(count) v(done)
set toggles = 1
.include $ROOT/benches/converter_run.inc

meas tran t_done when v(done)=half rise=1
let t_read = t_done + 1u
meas tran code find v(count) at=$&t_read

* Same-run periods over 20 test-mode periods and 80 reference periods before DONE
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
set nm = 20
set nr = 80
let t_from = t_done - 24 * t_rough
.include $ROOT/benches/run_periods.inc
let period_ratio = t_meas_run / t_ref_run

let code_analog = 32 * period_ratio
echo "period_ratio = $&period_ratio"
echo "code_analog = $&code_analog"
echo "code = $&code"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
