* sim: the converter on transistors at one sensor value, for make sim
.param rsens=1e6 n_window=2 tm_level=0 sl_level=1 t_start=200n
.param t_meas_guess={1.338 * (rsens + 1k) * 21p}
.param t_stop={(20 + 2 ** n_window) * 1.3 * t_meas_guess + 60u}
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}
.csparam n_taken={n_window}

rsensor sd sx {rsens}

.tran 10n {t_stop} 0 {min(t_meas_guess / 50, 5n)}
.control
save v(ckm) v(ckr) v(count) v(done) v(ovf)
set toggles = 1
.include $ROOT/benches/converter_run.inc

meas tran t_done when v(done)=half rise=1
let t_read = t_done + 1u
meas tran code find v(count) at=$&t_read
meas tran overflow find v(ovf) at=$&t_read

* Same-run periods over the window's measurement periods (at most 8) and 5 reference periods
* before DONE (at 10 kOhm and small N the reference has run only about 12 periods by then);
* nutmeg has no min() and writes the power as ^
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
let nm = 2 ^ n_taken
if nm > 8
  let nm = 8
end
set nm = "$&nm"
set nr = 5
let t_from = t_done - ($nm + 1.5) * t_rough
.include $ROOT/benches/run_periods.inc

let expected = 2 ^ n_taken * t_meas_run / t_ref_run
let t_meas_us = t_meas_run * 1e6
let t_ref_us = t_ref_run * 1e6
echo "t_meas_us = $&t_meas_us"
echo "t_ref_us = $&t_ref_us"
echo "code = $&code"
echo "expected = $&expected"
echo "ovf = $&overflow"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
