* testmode: TM high, SL = 111, N = 5, the sensor open; the code reads four Ru against R_ref
.param n_window=5 tm_level=1 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

* No sensor: the pins keep their 1 pF loads

.tran 10n 1000u 0 10n
.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default and was
* checked on the core alone against trtol=1 (doc/failures.md)
set xtrtol=7
save v(ckm) v(ckr) v(count) v(done)
let half = vddc / 2
* stop 1.5 us after DONE rises; the .tran stop time is only a bound
stop when v(done) > $&half
run
delete all
let t_end = time[length(time) - 1] + 1.5u
stop when time > $&t_end
resume

meas tran t_done when v(done)=half rise=1
let t_read = t_done + 1u
meas tran code find v(count) at=$&t_read

* Block periods over 20 test-mode periods and 80 reference periods before DONE
meas tran t_rough trig v(ckm) val=half rise=3 targ v(ckm) val=half rise=4
let t_from = t_done - 24 * t_rough
meas tran tma when v(ckm)=half rise=1 td=$&t_from
meas tran tmb when v(ckm)=half rise=21 td=$&t_from
meas tran tra when v(ckr)=half rise=1 td=$&t_from
meas tran trb when v(ckr)=half rise=81 td=$&t_from
let period_ratio = ((tmb - tma) / 20) / ((trb - tra) / 80)

let code_analog = 32 * period_ratio
echo "period_ratio = $&period_ratio"
echo "code_analog = $&code_analog"
echo "code = $&code"
.endc
.end
