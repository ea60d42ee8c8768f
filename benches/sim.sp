* sim: the converter on transistors at one sensor value, for make sim
.param rsens=1e6 n_window=2 tm_level=0 sl_level=1 t_start=200n
.param t_meas_guess={1.338 * (rsens + 1k) * 21p}
.param t_stop={(20 + 2 ** n_window) * 1.3 * t_meas_guess + 60u}
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}
.csparam n_taken={n_window}

rsensor sd sx {rsens}

.tran 10n {t_stop} 0 {min(t_meas_guess / 50, 10n)}
.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default and was
* checked on the core alone against trtol=1 (doc/failures.md)
set xtrtol=7
save v(ckm) v(ckr) v(count) v(done) v(ovf)
let half = vddc / 2
* stop 1.5 us after DONE rises; the .tran stop time is only a bound
stop when v(done) > $&half
run
delete all
let t_end = time[length(time) - 1] + 1.5u
stop when time > $&t_end
resume

meas tran t_done when v(done)=half rise=1

* Block periods over the measurement periods and 10 reference periods before DONE
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
* nutmeg has no min() and writes the power as ^
let edges = 2 ^ n_taken + 1
if edges > 9
  let edges = 9
end
let t_from = t_done - (edges + 0.5) * t_rough
meas tran tma when v(ckm)=half rise=1 td=$&t_from
meas tran tmb when v(ckm)=half rise=$&edges td=$&t_from
meas tran tra when v(ckr)=half rise=1 td=$&t_from
meas tran trb when v(ckr)=half rise=11 td=$&t_from
let t_meas = (tmb - tma) / (edges - 1)
let t_ref = (trb - tra) / 10
let t_read = t_done + 1u
meas tran code find v(count) at=$&t_read
meas tran overflow find v(ovf) at=$&t_read

let expected = 2 ^ n_taken * t_meas / t_ref
let t_meas_us = t_meas * 1e6
let t_ref_us = t_ref * 1e6
echo "t_meas_us = $&t_meas_us"
echo "t_ref_us = $&t_ref_us"
echo "code = $&code"
echo "expected = $&expected"
echo "ovf = $&overflow"
.endc
.end
