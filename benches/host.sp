* host: the converter on transistors as a host runs it, SL flipped inside a window of back-to-back conversions
.param rsens=1e4 n_window=4 tm_level=0 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc

* The flip comes sl_step_windows windows after the first one would open, plus a fraction of a window.
* These follow the include, whose default sl_step_at they replace: a later .param wins.
.param sl_step_windows=2.5
.param t_meas_guess={1.338 * (rsens + 1k) * 21p}
.param t_window={(2 ** n_window + 6) * t_meas_guess + 5 * 2.5u}
.param sl_step_at={t_start + 20 * t_meas_guess + 20u + sl_step_windows * t_window}
.param t_stop={sl_step_at + 4 * t_window + 20u}
.csparam vddc={vdd}
.csparam t_flip={sl_step_at}
.csparam t_stopc={t_stop}

rsensor sd sx {rsens}

.tran 10n {t_stop} 0 {min(t_meas_guess / 50, 5n)}
.control
save v(count) v(done) v(dvalid) v(ovf) v(sl0)
set xtrtol=7
run
let half = vddc / 2
let flip_us = (t_flip + 1u) * 1e6
echo "sl_flip_us = $&flip_us"
* DONE, the results and SL on raw time points, read after the run
wrdata host.txt v(done) v(count) v(dvalid) v(ovf) v(sl0)
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
